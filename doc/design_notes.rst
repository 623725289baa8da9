Design notes
============

Each note records a failure met while the first cut of the column was built,
with its cause and the fix that is now in the design or the bench. Figures are
from the schematic at the typical corner unless a corner is named.

Bias mirror copies did not match
--------------------------------

In the first bias tree the diode and its copies had different sizes, and
the currents of the tail and the second-stage sink did not follow their
intended ratios to the bias input. Every current source is now made of unit
devices equal to the diode (W 10 um, L 2 um), repeated as instances.

Open-loop gain short of the limit
---------------------------------

With L = 2 um input devices and a single sink in the second stage the DC gain
was 61 dB at tt, too close to the 60 dB limit of the specification to survive
the corners. The input pair now has L = 8 um and the second-stage sink is a
self-cascode (ten units over five), which gives 73.7 dB at tt and 72.7 dB at
slow_cold.

Systematic offset of 2.9 mV
---------------------------

The reset level sat 2.9 mV above ``vreset`` with no mismatch, which used
three codes of the trim range. The second-stage PMOS ran at a current density
unlike that of the mirror devices, so ``lb`` rested away from ``la``. M6 was
resized to the mirror's density (W 6 um, L 2 um against W 2 um, L 4 um pairs)
and the systematic offset is now about 0.15 mV.

Phase margin with the test pad load
-----------------------------------

With the ``vmem`` resistor of 370 kOhm and 2 pF beyond it, the loop phase
margin ranged from 37 to 60 degrees over the first sizings of M6 and Rz. The
pad load is seen through the resistor as a low-frequency pole-zero pair near
the unity-gain frequency. M6 at W 6 um, L 2 um and Rz at about 268 kOhm give
78.7 degrees at tt (``loop`` bench).

Trim step too large
-------------------

Single L = 8 um trim units carried too much current, and the step referred to
the input came out above the 1.5 mV limit. Each unit is now three L = 8 um
devices in series, so that the unit current is about a third at the same
gate area, and the largest step is 0.98 mV at tt.

Controller outputs inverted at the operating point
--------------------------------------------------

The d_cosim outputs are low during the initial operating point, before the
controller has been reset, so the column started with ``rst`` and ``cal`` low
and the trim code at 0. The wrapper of the controller now sends ``rst``,
``cal`` and ``trim4`` inverted, and ``iguron`` inverts them back at the
bridge, so that the column rests in reset with code 16 until the controller
drives its outputs.

DC sweep of the trim codes too slow and not robust
--------------------------------------------------

The ``threshold`` bench first swept the 32 codes as a DC sweep in steps of
0.2 code, with the bits interpolated between whole codes, and a run took
100 s against a plan of 20 s. Each code costs about 900 Newton iterations
(2 ms each) in this high-gain loop. The count does not depend on the sweep
step or on the iteration limits, and the open-loop amplifier converges in 13
iterations, so the cost lies in the closed loop itself. Whole-code steps
failed to converge at code 12 of two slow_cold seeds, where gmin stepping,
source stepping and the transient operating point all failed, and steps of
0.2 code failed at code 28.6 of another slow_cold seed. The codes are now
stepped in a transient, 5 us a code, and each is read at the end of its
step. In the tt run without mismatch the levels agree with the DC sweep to
within 3 uV, and a run takes about 40 s. The specification asks for DC
sweeps of the codes, and this departure is stated in the README.

Trip sweep point off the curve
------------------------------

With the default iteration limit, one point of the fine trip sweep of one
mismatch seed failed both kinds of gmin stepping and source stepping, and
ngspice then took its transient operating point. That point lay 12 mV off
the curve of the sweep, right where the comparator switches, and the seed's
threshold error read 6.2 mV. The trip sweeps now run with an iteration limit
of 500, which converges on that point directly. A run that still reaches a
transient operating point, or whose trip sweep jumps by more than 1 mV
between points, fails.

Packet shortfall at the shortest strobe
---------------------------------------

A weight-15 packet delivered with a 1.5 us strobe is 0.4 % smaller than the
same packet with a 4 us strobe, and a weight-1 packet 0.07 % smaller. The
slowest mode of the integrator, with a time constant of about 0.8 us, is the
2 pF pad load charged through the ``vmem`` resistor, and ``sum`` is still
about 0.9 mV from its final value when a weight-15 strobe falls. The error is
small against the 3 % charge budget and is left in the first cut. The first
version of the ``overlap`` bench compared packets delivered with strobes of
different lengths and so reported this shortfall as an overlap error of
5.5 %. The bench now gives each lone packet the strobe length of its part in
the pair and removes the drift of an empty window.

Charge bench too slow, and time reversal in d_cosim
---------------------------------------------------

The ``charge`` bench simulates 1.08 ms of the whole column with about 220
strobes, and each strobe edge costs about 200 time points, many of them a
few picoseconds long, while the synapse's minimum-size logic switches. The
first run did not finish in 20 minutes. A maximum step of 100 ns in place of
20 ns saves about a quarter of the time in the quiet stretches. A relative
tolerance of 1e-3 saved another third, but in the sign-off run none of the
three corners gave a value. At tt ngspice rejected a time step after the
controller had already advanced, and the Icarus shim of d_cosim stopped the
run with a time reversal. The bench runs
at the common tolerance of 1e-4, and the configuration doubles the time-outs
so that it can finish on a loaded machine.
