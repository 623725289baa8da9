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

Current into sum at fast_hot
----------------------------

The ``leak`` bench found a net current of +3.57 pA into ``sum`` at fast_hot
with the first cut's reset switch (NMOS W 2 um, PMOS W 2.5 um), against the
2 pA of the ``sum_leak`` row. The PMOS alone put 6.97 pA into the node, about
4.0 pA of it by gate-overlap tunnelling from its gate at vdd and 3.0 pA from
its drain-to-well junction. The input pair drew 5.29 pA and the synapses'
top-plate switches put in 3.04 pA. The switch now has an NMOS of W 0.8 um
and a PMOS of W 1.0 um, in the first cut's ratio so that their charge at
opening still cancels, and the net current is -1.00 pA at tt, -0.42 pA at
slow_cold and +0.02 pA at fast_hot. The pair's gate current, which the trim
absorbs as offset, is left as it is. Smaller switches were tried first. With
a PMOS of W 0.2 um the operating point of the reset loop failed to converge
at slow_cold in the ``loop`` and ``psrr`` benches, because at 1.08 V the
NMOS hardly conducts at 0.6 V and the PMOS alone closes the loop. With
W 0.15 um and 0.5 um the net current was -1.02 pA at fast_hot, and the
switch moved out by 0.2 mV as it opened.

Leakage read from a transient
-----------------------------

In a transient the column drifts at a rate that does not match its dc
leakage: the empty windows of the ``packet`` bench read 2.24 pA out of
``sum`` at tt where the devices of the first cut draw 0.74 pA, and 3.3 pA
out of it at fast_hot where the devices of the present column put in
0.02 pA. The cause is the 55 mOhm plate resistor in the
kit's cap_cmim. Each of the 100 units of cint puts 18 S on ``sum``, and
ngspice resolves the currents through them only to about 1e-15 of their
conductance times the node voltage. A test circuit of 100 such units charged
by 1 pA rose at -0.33 V/s instead of 1 V/s with the default solver and at
1.035 V/s with KLU, while ideal capacitors or 1 kOhm in place of 55 mOhm gave
1.000 V/s. The same column with an ideal 1 pF in place of cint drifts at
exactly its dc leakage at all three corners. The ``leak`` bench therefore
sums the dc currents of the devices on the node, and the ``packet`` bench
removes the drift of its empty windows. The ``charge`` bench cannot remove
it, so its figures carry an error of up to about 0.6 % at fast_hot.

Operating point of the open integrator
--------------------------------------

An operating point with the reset switch open and out held by a servo settled
on a false solution at tt, with ``sum`` at 1.5 V and the junctions of the
switches forward biased, and after the reset switch was made smaller it did
not converge at slow_cold at all. The ``leak`` bench now reaches each level by
a dc sweep that starts from the plain reset loop, which converges, and brings
in the servo as rst falls. PSP reports the operating-point currents of a
PMOS with the sign of an NMOS, and those of a device whose source lies above
its drain under the other terminal, so the bench converts them
(``measure::terminal_current``) and checks against the netlist that it reads
every device on ``sum``.

Charge left on sum by each event
--------------------------------

The ``packet`` bench showed a fixed charge of about 0.015 fC at tt and
0.034 fC at fast_hot that every weight-1 event left on ``sum`` in the
direction of inhibition, 0.6 % and 1.5 % of its packet, and nearly none at
slow_cold. It does not change when the top-plate switches are made larger
or smaller together, because the charge that the reference switch puts on
the floating top plate as it opens and the charge that the switch to ``sum``
leaves on it as it opens cancel for equal devices. Lengthening the NMOS of
the reference switch adds channel charge in proportion to its overdrive, as
the residue grows, so it cancels the residue at every corner. The NMOS of
bit 0 now has L 0.26 um and that of bit 1 L 0.2 um, and the charge left by a
weight-1 event is within 0.006 fC (0.25 % of its packet) at the three
corners. The residue depends on the timing of the synapse's phases, so the
lengths must be checked with the ``packet`` bench whenever the phase
generator changes.

Charge bench run time
---------------------

The ``charge`` bench counted two windows in 1.08 ms and took 1982 CPU seconds
at tt, with 2.3 GB of memory for every node of the column. It now counts one
window, from the end of the calibration reset to the first spike, stops at
the spike and saves only the vectors that it reads. At tt it took 928 CPU
seconds and 167 MB on the first-cut circuit, and 999 CPU seconds on the
present one, against a plan of about 600.
