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

DC operating points of the trim codes
-------------------------------------

The ``threshold`` bench first swept the 32 codes as a DC sweep with the bits
interpolated between whole codes. Newton iterations did not converge at any
code, neither from a cold start nor from the previous code of the sweep, so
every code went through gmin stepping at 450 to 900 iterations of about 3 ms.
A run took 100 s, and whole-code steps failed to converge at code 12 of two
slow_cold seeds (gmin stepping, source stepping and the transient operating
point all failed), while steps of 0.2 code failed at code 28.6 of another.
The trim DAC causes the trouble. With its devices taken out of a copy of the
core netlist, the op-amp and bias with a resistor from ``out`` to ``sum``
converge directly in 96 iterations, and with the DAC in place they need gmin
stepping even without feedback. The codes were then stepped in a transient
for a while, 5 us a code.

Each code is now its own operating point (``op``), started from nodesets
that are taken from a gmin-stepped point at code 8 for codes 0 to 15 and at
code 24 for codes 16 to 31. The bits and the inverter and steering nodes of
the DAC get no nodeset. Newton then converges directly, in 24 to 47
iterations at tt without mismatch, and no code of the 20 seeds at tt,
slow_cold and fast_hot needed gmin stepping. Nodesets from code 16 alone
sent codes 25 to 31 back into gmin stepping at tt, and so did leaving out
the comparator's nodes at every code. Each ``op`` spends about 0.35 s of
matrix loading beyond what its iterations account for, a cause that was not
looked into, and the 32 codes take about 20 CPU-seconds. A whole seed took
37.0 CPU-seconds at tt (seed 4) and 32.0 at slow_cold (seed 2), run side by
side, against 54.5 for the transient version at tt without mismatch. A
transient operating point voids the run, and the codes are then repeated
with gmin stepping alone before the seed fails.

In the tt run without mismatch the levels of the operating points lie
between 0.1 uV below and 3.3 uV above those at the end of each 5 us step of
the transient, most at codes 15 and 16, where the comparator switches. Over
the 20 seeds at each of tt, slow_cold and fast_hot the code where the
comparator switches still differs by up to 7 uV, because after 5 us the
transient has not quite settled there, so the largest trim step moves by up
to 6.4 uV and the offset before trim by up to 6 uV. The reset level agrees
to within 1 uV and the threshold error to within 6 uV at every seed but one.

At slow_cold seed 2 the level of code 19 sits on the comparator's trip. Its
operating point gives ``fire`` at 0.71 V, above half the supply, while the
transient read 0.05 V after 5 us, so the search ends at code 18 rather than
19 and the threshold error reads 0.46 mV rather than 0.28 mV. Both codes
bracket the trip, and the controller's own decision there depends on how
far the comparator has moved when ``fire`` is sampled.

Trip read at the searched code
------------------------------

With the trip sweeps run at the searched code in place of code 16, the tt
error without mismatch moved by 13 uV although the reset level and the
comparator were unchanged. The comparator's output crosses half the supply
within one or two points of the 40 uV fine sweep, and the linear
interpolation between two points on that steep curve is good to about
15 uV, so a shift of the grid against ``out`` moves the trip by that much.
The trip sweeps run at code 16 for every seed, so that the grid does not
depend on the search.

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

Shared diffusion of generated devices
-------------------------------------

The first unit rows of the trim DAC abutted three generated devices so that
they shared their drain and source columns. The generator places each
diffusion contact 0.11 um from its own gate, so two abutting columns put
their contacts 0.14 um apart, against 0.18 um (Cnt.b). The unit devices are
now placed 0.21 um apart and joined on Metal1, and devices that share
diffusion on purpose (the quads, the tail and the sink) are single
multi-finger devices of the generator, whose inner columns are 0.38 um wide.

Via1 beside the generator's gate contacts
-----------------------------------------

A via stack from Metal1 to Metal3 on the gate bar of the tail and sink put
its own Via1 beside the generator's gate vias, 0.2 um apart (V1.b). The bias
line now lands on the generator's Metal2 gate strips with Via2 only.

Sink columns and the half unit in LVS
-------------------------------------

Two wiring slips in the layout script were caught by LVS. The columns of the
ten upper sink fingers and the five lower ones were told apart at the wrong
index, so the lower fingers' sources went to ``out``. The half unit's
steering pair was first drawn like a bit's, but the schematic steers the
half unit into ``la`` from the second inverter's output, the bits from the
first. The half unit's channel now has ``la`` and ``lb`` exchanged.

Rppd terminals and ring placement
---------------------------------

The generator's Via1 pads on the resistor ends are 0.133 um2 of Metal2,
under the 0.144 um2 minimum (M2.d), on every end that is not wired. Rz is
generated without vias, and only its two outer ends get a via stack. Rz was
first placed from the edge of the second-stage well alone and its guard ring
then overlapped the input quad's substrate ring. It is placed from the wider
of the two.

Latch-up distance in the unit array
-----------------------------------

With the substrate ties 0.45 um and 1.19 um beyond the ends of the 38.5 um
unit rows, the middle of each row lay 20.05 um from the nearest tie, just
over the 20 um of LU.b. The kit's deck did not flag it, because it tests
whole diffusions. The ties now sit 0.25 um and 1.0 um from the rows, which
leaves at most 19.9 um.

Cint wiring capacitance
-----------------------

A TopMetal1 mesh on every row and column of the inner units, over Metal5
tabs under the straps, added 60.8 fF between ``sum`` and ``out`` beyond the
100 units in the extraction. The top plates are now joined by one strap a
column and one along the first row, the fewest crossings of the gaps that
join every unit, and the bottom-plate tabs lie beside the straps. The
extraction gives 48.9 fF, of which about 21 fF is the fringe that Magic
extracts for every unit on its own (0.21 fF for a lone unit), and so appears
in the synapse units as well.

Vias beside the capacitor units
-------------------------------

The ring's TopVia1 to the bottom plates first sat in the gaps between ring
units, 0.8 um from the units' top-plate contacts, and the Via4 that brings
``out`` to Cint landed on a unit's bottom plate. The kit's KLayout deck
passed both, but Magic's rules ask for 1.17 um from a top-plate contact to
any TopVia1 and for no Via4 on a bottom plate. Both now land on Metal5 tabs
beyond the top row of units. Magic's MIM.e check still flags every
TopMetal1 strap where it leaves a unit, as it does for the generator's own
arrays, and the KLayout deck finds no violation there.

Cc plate joined at a fixed row
------------------------------

The Metal5 tab from Cint to Cc's bottom plate was drawn at the height of the
third Cint row. With Cc ten times smaller the plate no longer reached it and
LVS found ``out`` in two pieces. The tab is now drawn at the Cint row nearest
Cc's centre.

Phase margin after extraction
-----------------------------

With the extracted core the reset-loop phase margin is 70.7 degrees at tt,
against 78.3 degrees on the schematic without wire loads. The same run with
every extracted wiring capacitor of the core removed gives 80.0 degrees, and
removing those of one net at a time recovers 3.0 degrees on ``la``, 2.3 on
``lb``, 1.3 on ``out`` and 1.2 on ``sum`` and ``inn``. The ``la`` node carries
42 fF of wiring, mostly the line from the DAC's steering pairs to the load
and the quad lines beside the supply line. The margin stays above the limit
of 55 degrees, and the first cut's wiring is kept.

Layout picture
--------------

Magic's ``plot pnm`` with the null display drew only a few contact layers,
because the layer colours are read only when a display opens. The picture
target runs Magic under a virtual X display.

Cost of a simulated event
-------------------------

The ``event_cost`` run (``make cost``, see the recorded runs) pauses the
calibrated column before ten events and reports the CPU time, Newton
iterations and accepted time points of the window that holds them. With the
first cut it measured 9.8 CPU-s, 2834 iterations and 544 time points an event,
and 216 time points in the microsecond after each strobe edge. In the
``neuron`` run a strobe edge took 194 time points, a weight change 75 and a
clock edge 54, out of 39287 in all.

Three causes added up. The phase generator of the synapse switched about
twenty nodes one after the other at each strobe edge: the input inverters,
three delay steps of two long-L inverters each, the phase gates and the gate
pair of each bit. Each transition is resolved in steps of 10 to 30 ps, so the
count of time points follows the number of transitions in series and hardly
their speed. Second, ngspice cuts the truncation tolerance ``trtol`` from 7 to 1
in every deck that holds XSPICE devices, and every column bench holds the
controller and its bridges. In a short open-column deck one idle XSPICE device
raised the time points of three events from 793 to 1454. Third, each signal
crossed the controller boundary through a two-stage kit buffer.

The synapse now runs one plate sequence per bit. Each switch of it starts to
turn on only once the gates of the switch that it replaces have passed
mid-supply, so the order holds whatever the gate delays. It has no delay
chain, holds 206 devices instead of 226, and at tt the sequence of an edge
takes about 1.5 ns from the strobe's crossing, against about 4.5 ns before.
Every signal crosses the controller boundary through one kit inverter, and the
bridges carry the inverted levels. The configuration sets ``xtrtol`` to 7, so
that the column benches integrate with the tolerance of the other benches,
and the controller has an output delay of 100 ns (next note).

The figures below are from the schematic at tt. The CPU times (user and
system) were measured with ``/usr/bin/time`` on runs that shared the machine
with other simulations, and identical ``event_cost`` runs differed by up to
30 %. Two ``event_cost`` runs side by side, one on the first cut and one on a
version of the new synapse with the same time points, took 9.8 and 3.7 s an
event. The charge run of the first cut was not run again, and its figure is
the earlier estimate.

.. list-table::
   :header-rows: 1

   * - Run
     - Figure
     - Before
     - After
   * - event_cost
     - CPU time per event
     - 9.8 s
     - 3.3 s
   * - event_cost
     - Newton iterations per event
     - 2834
     - 1155
   * - event_cost
     - Time points per event
     - 544
     - 209
   * - event_cost
     - Time points in 1 us after a strobe edge
     - 216
     - 69
   * - neuron
     - CPU time
     - 672 s
     - 279 s
   * - neuron
     - Time points after a strobe edge, a weight change, a clock edge
     - 194, 75, 54
     - 66, 45, 28
   * - neuron
     - Spikes, strobes lost in dead time
     - 4, 4
     - 4, 4
   * - charge
     - CPU time
     - about 30 min
     - 11.0 min
   * - charge
     - Packets per spike, error
     - 101, 1.0 %
     - 101, 1.0 %
   * - calibrate
     - CPU time
     - 251 s
     - 112 s
   * - calibrate
     - Calibration time, threshold error
     - 95.0 us, 0.238 mV
     - 95.1 us, 0.237 mV
   * - idle
     - CPU time, current
     - 118 s, 1.001 uA
     - 65 s, 0.999 uA
   * - overlap
     - CPU time, packet error at the closest strobe spacing
     - 117 s, 0.71 %
     - 102 s, 0.36 %
   * - floor
     - CPU time, lowest vmem
     - 103 s, 0.0369 V
     - 62 s, 0.0372 V

The overlap figure is the difference of three packets and carries the
numerical error of each. At a relative tolerance of 1e-5 and ``trtol`` of 1 it
reads 0.42 % with the first cut's synapse and 0.44 % with the new one, so its
move at the common tolerance is numerical error of both runs, mostly of the
first cut's. The
calibration time is 0.1 us longer by the controller's output delay. The
threshold bench without mismatch gives 0.305 mV before and after.

The run-time budget of Iguron architecture (Corners, benches and run time)
gives the charge run at most 10 CPU-minutes a corner. The run above took 11.0
minutes, and two runs of the version before the last latch change took 10.6
and 11.7 minutes, the second while two other charge runs shared the machine,
so that budget is not met yet. Strobe edges make three quarters of its 40714
time points, 72 for each edge.

Three changes were tried and dropped. The KLU solver (option ``klu``) raised
the iterations of an event from 1154 to 5652. Strobe edges of 20 to 100 ns,
closer to an event line of a pixel array than 5 ns, gave about as many time
points and up to 27 % more iterations, because the input inverter then stays
longer in its high-gain region. Wire loads of 1 to 3 fF on every logic node of
the first cut's synapse added 3 to 18 % time points, since a slower transition
takes about as many steps as a fast one. The new synapse keeps wire loads on
the lines that run to the switches and on the lines shared by the four bits.

Time reversal in d_cosim at the looser tolerance
------------------------------------------------

With ``trtol`` at 7 and the default output delay of d_cosim (1 ns), the
``charge`` run at tt stopped at 600.9 us with a time reversal in the Icarus
shim. That is 0.9 us after the 101st strobe, where the comparator trips and
``accept``, which follows ``fire`` without a clock, falls. d_cosim cannot
abandon a time step. When the step that carries an output has passed the
output's time by more than the output delay, it cuts the step back to just
after that time, and here the retried step was rejected in turn and ended
before it. The controller's output delay is now 100 ns, the largest time step
of the column benches, so that every output is scheduled directly and no step
is cut back. The same run then finished with 101 packets a spike. The other
corners of the column benches have not been run with this change.

Plate sequence of the new synapse
---------------------------------

The first version of the per-bit sequence turned off the NMOS of each
top-plate switch before its PMOS at the strobe's fall, the reverse of the
first cut, and in a short open-column deck (not kept) the weight-1 packet came
out 0.9 % larger than with the first cut's synapse. The charge injected into
``sum`` had changed: with ``va`` and ``vb`` both on ``vreset`` an event moved
the output by 26 uV, against 1 uV. The sequence now switches the two devices
of every switch in the first cut's order, and at a relative tolerance of 1e-5
and ``trtol`` of 1 the weight-1 packet is within 0.15 % of the first cut's.

With bare gate lines the top-plate switches moved in 20 to 60 ps, and in the
same deck the weight-1 packet at the common tolerance read 0.25 % above its
value at a relative tolerance of 1e-5 and ``trtol`` of 1, against 0.06 % for
the first cut. With 2 fF of wire load on every gate line that runs to the
switches, the error is 0.08 %.

The enable of each bit was first a NOR of ``selb`` and ``evb``. Between events
its inner node discharged through a PMOS towards the low output, and that slow
tail held the time step down for about a microsecond after each weight change
and each strobe fall. The enable is now a transmission gate that passes
``hold``, with a pull-down. In the NAND and NOR gates of the sequence the input
that turns off last sits next to the rail, so that the inner node rests at the
rail.

In that injection test the first version stopped with "timestep too small" at
the fall of a weight-15 strobe. The cause was not isolated, and the version in
the design completes the test.

The latch first opened on ``hold`` and ``holdb``, the signals that end the
enable. In the short deck, with ``accept`` rising during a strobe of weight
15, it flipped within a single time step as the strobe fell, before ``evb``
had moved, so the bits ran their sequence at the strobe's fall and the output
moved by 13.8 mV instead of nothing. At a relative tolerance of 1e-5 and
``trtol`` of 1 the latch held, so the flip is numerical, but it was accepted
at the common tolerance. The latch now opens on ``holdb`` and on ``lock``, one
inverter later, one and two gate delays after ``hold`` has ended the enable,
and the same deck gives no packet at the common tolerance. The first cut's
synapse stopped with "timestep too small" in that deck, when ``accept`` fell
during a strobe.

With that latch the ``inhibit`` run at tt stops at 344.0 us with "timestep
too small" (trouble reported at ``ibias``), 2.25 ns after the rise of the
seventeenth excitatory strobe began, just as the input inverter of the synapse
starts to switch. The step before was 1.3 ns long, and every retry from there
failed down to the least step, with an iteration limit of 40 as with the
default of 10. The same run with 2 fF instead of 4 fF on ``lock`` and the
version without ``lock`` both completed, which points to the sequence of time
steps rather than to the circuit. Its cause was not found. With the longer
reference devices in bits 0 and 1, the smaller reset switch and the extracted
core, the same deck completes at tt without any change to its options or
sources (records of runs).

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

Calibration bench short of the trip on the extracted core
---------------------------------------------------------

The ``calibrate`` bench brought the integrator to about 5 mV below the trip
with 98 weight units and then ramped ``vreset`` by 10 mV. With the core drawn,
Cint carries 48.9 fF beyond its 100 units (plate fringe and the strap tree),
while the synapse units are still schematics, so a unit moves ``vmem`` by
about 2.38 mV rather than 2.5 mV. The 98 units then left about 16 mV to go
and the ramp never reached the trip at three of the four crossings. The bench
now gives 103 units (6 of weight 15 and 13 of weight 1), which leaves 3.5 to
5.7 mV at the sign-off corners, and the comment states the unit size.

Trip sweep without an operating point at one seed
-------------------------------------------------

After the reset switch was made smaller, one slow_cold seed of the
``threshold`` bench gave no value in CI. The DC sweep of the comparator's
trip starts from a fresh operating point at its first point, with ``cal``
low and code 16, and at 0.82 V that operating point failed (gmin and source
stepping and the transient operating point, with trouble reported at
``ibias``), while first points at 0.83 and 0.84 V converged. The first sweep
now starts at 0.83 V in 2.5 mV steps, which still lies about 15 mV below the
trip of every seed, and a failed run is repeated from two other first points
of both sweeps (0.834 V and 0.826 V, with the fine window widened or
narrowed by 0.1 mV) before the seed fails. Every attempt is printed, so a
repeated sweep shows in the run's log.

The first point at 0.83 V fails in the same way at tt sample 3 (seed 3),
and the failed operating point costs about 6 minutes before the sweep from
0.834 V gives the seed's figures (error 0.121 mV at code 18). In the CI run
of commit b2c7088 that seed ran past its time-out of 10 minutes, so the
threshold error, trim step and trim range rows had no value. Run by hand,
the seed took 706 s, and the bench's time-out in the sign-off configuration
is now 10 minutes (20 with the configuration's patience). Most of the time
goes into the failed operating point's gmin and source stepping. No bench
change to shorten it has been made.

Trip with cal high from a ramp of the code
------------------------------------------

The ``model`` bench first read the comparator's trip with ``cal`` high in a
transient of the reset loop, with the trim code ramped over 40 us from the
highest code at which ``fire`` stayed low to the next. Between two codes the
bench's trim sources interpolate every bit linearly, so from 15 to 16 all
five bits pass through mid levels together and ``out`` swung about 21 mV
above both levels. ``fire`` rose in that swing, and the trip was read as
0.60032 V, above the code-16 level of 0.60013 V at which ``fire`` is high.
The model then kept code 16 where the column's calibration ended at 15. The
model uses this trip only for its decisions at whole codes, so the bench now
places it midway between the levels of the two codes where the decision
changes, and fails where the decisions change more than once.

Drift of an idle window against the time step
---------------------------------------------

The idle window of the ``model`` bench gave a leak of -4.73 V/s at tt (``out``
rising) with a largest time step of 1 us, and -2.45 V/s with 100 ns, the
largest step of the column benches. The dc current into ``sum`` (``leak``
bench) corresponds to about -1 V/s. A transient of the column drifts away
from its dc leakage, as the charge bench shows, and the size of that
difference depends on the step. Its cause was not isolated here. At
slow_cold the window even gave ``out`` falling by 1.22 V/s, where the dc
currents give it rising by 0.37 V/s. The model's ``leak`` is therefore no
longer taken from a transient window: the bench runs the ``leak`` bench's
deck and script in its own run folder and divides the mean dc current into
``sum`` by Cint of the netlist. Over a mean spike interval of 69 us the two
differ by about 0.1 mV at tt, well inside the packets of the train.

Model's threshold error with the controller's netlist
-----------------------------------------------------

The controller testbench was also run once by hand with the flow's final
netlist (``6_final.v`` with the PDK's cell models, zero delay) in place of
the RTL. Nine of its 262 checks failed, all of them the model's threshold
error, one trim step away from the expected value. In the offset +7 steps of
1.2 mV case the model read -0.9 mV where 0.3 mV was expected. The model takes
``trim`` at the fall of ``cal``, and in the netlist ``cal`` falls one delta
cycle before the final code reaches ``trim``, so the model reads the last
trial code. With the RTL both change in the same update and every check
passes. The reset test passes on the same netlist. The model now takes the
threshold error afresh at every comparison while ``cal`` is low, so the
order of the two no longer matters. The testbench was then run once more by
hand on the final netlist of ``signoff sim signoff/iguron.toml flow``, with
cell models that Yosys wrote from the functions of the typical Liberty file
(``read_liberty -ignore_miss_func``, zero delay): the earlier model failed the
same 9 of 262 checks, and the present one failed none.

Op-amp open-loop gain with Cint on the driven input
---------------------------------------------------

The first open-loop testbench of the op-amp alone drove ``inn`` from the ac
source, as the column's ``openloop`` bench does, with ``sum`` joined to
``inn``. Cint then ran from the driven input to ``out`` and fed the input
straight into the output node, so that near the unity-gain frequency the
reading was no longer the op-amp's. It gave 1.37 MHz with -144 degrees of
phase there, against 647 kHz and -125.9 degrees now. The testbench now drives
``inp`` and joins ``inn`` and ``sum`` to the servo's capacitor, so that Cint
loads ``out`` towards ac ground, as it loads ``out`` towards the virtual
ground while the column integrates. For the same reason the common-mode and
output-resistance testbenches keep ``sum`` on ``out``.

Common-mode range of the follower
---------------------------------

The first ``opamp_cmr`` testbench took the common-mode range as the inputs
at which the follower's error reached 5 mV, and read 0.068 to 1.141 V. With
74 dB of gain the error stays small long after the input pair has lost its
bias, and at the upper end the measure took the last of several crossings,
where the error swings through zero as the output clips. The range is now
where the error stays within 1 mV of its value at 0.6 V, taken at the first
crossing each way, which gives 0.113 to 1.048 V. Even there the tail node
of the pair sits at about 10 mV at the lower end, so the datasheet gives the
range as a dc figure.

Model's comparator delay after a slow crossing
----------------------------------------------

The model first fixed the delay of a rise of ``fire`` when it saw the
crossing. With the leak raising ``out`` across the trip by about 0.1 uV the
delay came to about 27 us, and a weight-15 packet 7 us later fired only 24 us
after it, two clock periods late, where the circuit decides in 0.36 us at
30 mV of overdrive. A pending rise is now brought forward whenever the
overdrive grows. In a run of the case by hand the model fired 0.65 us after
the packet, its packet delay and its 30 mV delay.

Leak cell
---------

The leak leaf holds one unit Cl equal to a unit of Cint and four switches.
At rest S3 and S4 hold both plates on ``vreset``. A high pulse on ``leak``
opens S3 and S4, closes S1 (top plate to ``sum``) and then S2 (bottom plate to
``out``), so that Cl shares the charge of Cint and ``out - sum`` is
multiplied by a = Cint / (Cint + Cl). When ``leak`` falls, S1 opens while the
bottom plate still sits on ``out``, then S2 opens and S3 and S4 close again.
Each phase is gated by the one before it, so the order holds whatever the
gate delays. S1 sees ``sum`` on both sides when it opens, and the charge it
injects therefore does not depend on ``out``.

S1 and S3 were first transmission gates with a longer NMOS in S3, as in the
synapse. The PMOS of S1 put 0.48 pA into ``sum`` at fast_hot from its well
junction. Both are now single NMOS devices of equal size, which conduct near
0.6 V at every corner. The charge that S3 leaves on the top plate as it opens
takes back what S1 leaves on ``sum``, so an operation with ``out`` at the
reset level leaves 0.00 to 0.005 fC on ``sum`` (about 0.5 mV of ``out`` at
most). The leak cell itself draws 0.015 pA from ``sum`` at tt and 0.10 pA at
fast_hot.

The charge of an operation was first read by integrating the current of the
source on ``sum`` over the points of the transient. The switching spikes fall
between those points, and the figure came out 3.8 % low. The ``leak_op``
bench now integrates the current in the simulator on a 1 pF meter capacitor
and holds the charge tolerance to 1 aC. At the default of 10 fC the
operations at one level differed by up to 0.4 %.

The ``leak`` bench's sweep settled at one point, with ``rst`` just open and
``out`` at 0.6 V, 0.65 mV away from the level of the servo, so that ``sum``
was 60 pA out of balance and the input pair read 4.1 pA in place of 1.1 pA.
An operating point at the same values found the right solution. The sweep now
runs with a current tolerance of 1 fA in place of the default 1 pA, and reads
the same current at all three levels.

Bias mirror held at the tail's level
------------------------------------

The bias diode of the first cut (10u/2u at 100 nA) sat at 38 to 174 mV
while its copies in the tails sat at 0.34 to 0.54 V. At L of 2 um the drain
voltage moves the current of these devices by 7 to 9 % per 100 mV, and at
fast_hot the diode was also out of saturation, so the op-amp's tail carried
262, 237 and 387 nA at tt, slow_cold and fast_hot against 200 nA. The
diode's drain is now held by a cascode of the op-amp's input device (four of
2u/8u at the same current density) with its gate on ``vreset``, so that it
sits at the level of the op-amp's tail at every corner. ``ibias`` enters at
the cascode's drain, and an NMOS follower and a PMOS with its gate on vss
shift that node down to ``nb``. The PMOS drops more where its source is low,
at fast_hot, which keeps the cascode in saturation there without raising the
``ibias`` pin further at slow_cold. The follower's sink is a diode of 1.4
units (14u/2u) on ``nb``, about 210 nA with 150 nA into the bias.

The loop runs from the ``ibias`` pin through the follower to ``nb`` and back
through the diode. The capacitance on ``nb`` (the DAC's gates, about 5 pF)
gives its second pole, so a cap_cmim of 36 um square (about 2 pF) on the
pin gives the dominant one. The ``bias_start`` bench reads 65.6, 68.8 and
67.7 degrees at tt, slow_cold and fast_hot from the overshoot of ``nb``
after a 10 % step of ``ibias``, and settles within 17.6 us. With the
follower at 4u/1u and its level shift at 0.6u/1u the pin sits at 0.74 V at
tt, 0.87 V at slow_cold and 0.54 V at fast_hot, so the source of ``ibias``
needs 0.21 V of headroom at slow_cold (1.08 V). The first sizes, with 1.4 pF
on the pin and 100 nA, had put it at 0.84, 0.99 and 0.56 V.

The operating point of the whole column starts from every node at 0 V, and
with the loop of the bias in it the column at ss, 0 C and 1.32 V failed in
gmin and in source stepping (in the ``leak`` and ``bias_start`` decks), while
at one mismatch seed of the ``threshold`` bench at tt the point with ``cal``
low took 54 s in source stepping. The bias leaf now carries a nodeset of
0.15 V on ``nb``, a start guess only, and all of these converge in gmin
stepping in a few seconds. A drawn bias leaf loses the nodeset with its
extraction, so the decks must then set it.

A first ``bias_start`` deck on the whole column ramped ``vdd`` with
``vreset`` and ``vth`` already at their levels, and at slow_cold stopped with
"timestep too small" on the pin. A second started with ``vdd`` up and no bias
current, and its operating point failed at slow_cold once the leaf had its
nodeset. The deck now holds the bias with its loads on ``nb`` alone (the
integrator core as a follower and the comparator), raises ``vdd``,
``vreset`` and ``vth`` together from 0 V in 10 us and lets ``ibias`` in at
20 us. It reads the same phase margins as the deck on the whole column.

With the tails at their ratio and 100 nA into the bias, the op-amp ran at
less current than in the first cut, above all at fast_hot, where its second
stage fell from 540 to 278 nA. Its
gain rose by about 1 dB, and the phase margin of the reset loop at fast_hot
fell from 68.8 to 59.3 degrees, and with every top plate on ``sum`` from
60.3 to 53.4 degrees, below the own row of 55 degrees. The input pair's gate
current at fast_hot fell from 5.7 to 2.2 pA with the tail current, and no
longer balanced the 5.3 pA that the switches on ``sum`` put in, so the net
current there read 3.05 pA against the 2 pA of the own row. The bias input
was therefore raised to 150 nA (below).

Comparator hysteresis
---------------------

The comparator's output inverter is now a Schmitt stage. Its feedback
devices are 0.15u/4u, which sets about 0.1 mV of hysteresis at the input,
well below the trim step, so the search does not see it. The ``slow_crossing``
bench ramps the input through ``vth`` at 5 mV/ms and back. The first cut's
comparator and bias read one rising edge of ``fire`` at every corner, and a
hysteresis of 0.016, 0.017 and 0.012 mV at tt, slow_cold and fast_hot, which
is the comparator's delay at that rate. With the Schmitt stage the bench
reads one edge and 0.119, 0.150 and 0.102 mV with the first bias, and
0.123, 0.160 and 0.089 mV with the bias at 150 nA. At 1 mV/ms the same
stage gave 0.104, 0.143 and 0.076 mV with the first bias.

Charge of an event read from the holding source
-----------------------------------------------

The ``latch_race`` bench first integrated the current of the source that
holds ``sum`` by the trapezoid rule over the written time points. Full packets
then read up to 0.7 % apart from one event to the next at trtol 1 and 2.2 %
at trtol 7, depending on how many time points an edge of ``accept`` added
near the packet, while the internal waveforms of the events were equal.
ngspice integrates the charge of each capacitor with its own method and
steps, which a trapezoid over the currents does not repeat. The bench now
feeds the source current into a capacitor of its own, bled by a resistor,
and takes each event's charge from that capacitor's voltage
(``measure::meter_charges``). Full packets then agree within 0.005 % at
trtol 1 and 0.21 % at trtol 7.

Synapse latch at the strobe's edges
-----------------------------------

The latch that samples the weights and ``accept`` was closed by ``holdb``
and ``lock``, one and two gates after ``hold`` had enabled the plate
sequences, and opened again one and two gates after ``hold`` had ended them.
On the old latch the ``latch_race`` bench gives no partial packet at trtol 1,
but at trtol 7 it gives spurious packets: 13.3 % of a weight-15 packet at tt
when ``accept`` or the weights rise just after the strobe falls, and 77.6 %
at fast_hot when ``accept`` rises during the strobe or the weights rise as
it falls.

The strobe gates now make the latch non-overlapping. A half-width inverter
gives a delayed copy of ``ev``. The latch is transparent only while ``ev``
and the copy are both low (``load``, a NOR of the two, with ``lock`` its
inverse), and ``hold`` is ``ev`` AND the copy. In the schematic at trtol 1,
``lock`` rises 410 ps (slow_cold) and 440 ps (fast_hot) before ``hold``, and
``load`` rises 570 and 450 ps after ``hold`` has fallen.

With that change alone the latch still changed state within one time step
at fast_hot and trtol 7, early in the strobe's fall, whenever ``accept`` had
risen during the strobe. The step was accepted while ``load`` and ``lock``
held the latch closed, and no run at trtol 1, with a relative tolerance of
1e-5 or with ``chgtol`` of 1e-16 showed it, so it is numerical. It stopped
once the latch's feedback became an always-on weak keeper (W 0.15 um, L
0.5 um) that the input gate overrides, so that the stored weight no longer
depends on the clock lines. The old latch gives the same flip in this deck.

The delayed copy first came from one inverter of L 1 um. Every version with
that stage stopped in some run with "timestep too small", a few nanoseconds
into a 5 ns input edge: ``packet`` at tt with the keeper, ``latch_race`` at
slow_cold with the clocked feedback (with and without a keeper), and one
``latch_race`` deck at fast_hot that completed when only the order of the
two subcircuits in its netlist was changed. The stage is now a half-width
inverter of minimum length, and that version completes every run listed in
the records. Edges of 2 ns in place of 5 ns removed the flips from the
bench, but they also hid the old latch's fault, so the bench keeps the 5 ns
edges of the column benches.

The extra gates cost time points in every column bench. The ``event_cost``
run at tt gives 232.6 time points and 1394 iterations an event, against
209.2 and 1163 with the old latch, and 80.1 points after a strobe edge
against 69.4. The old synapse placed in the new column gives 1169
iterations and 209.7 points, so the rise is the latch's: the keeper adds
about 7 % of the iterations, and the rest comes from the extra gates that
switch one after another at each strobe edge. A gating with fewer serial
stages (the delayed copy from a slow inverter of ``ev``, ``hold`` a NOR of
the inverted strobe and the copy, ``lock`` a NAND of the same two and
``load`` its inverse) would remove about two transitions from each edge. It
is written down here and not built, because it changes the latch's timing,
which the ``latch_race`` bench would have to clear again at every corner.

Latches of the loop bench with every plate on sum
-------------------------------------------------

The ``loop_strobe`` bench holds every strobe, weight and ``accept`` high, so
that both ports' top plates sit on ``sum`` in reset. Nodesets started the
closed latches in the accepted state, but the operating point at slow_cold
fell back on gmin stepping and left them at rest, and with the keeper of the
non-overlapping latch the nodesets held at no corner. The bench now ties
each latch to vdd through a resistor of its own. Resistors of 1 GOhm, 1 MOhm
and 100 kOhm set no state, because the keeper holds a latch low against
about 10 uA (0.15 V on the node with 100 kOhm at tt). With 10 kOhm only the
accepted state is left, and the resistor carries no current once the latch
is high. The phase margin at tt and fast_hot is that of the nodeset version
(62.1 and 60.3 degrees).

Reference switch of bit 0 after the latch change
------------------------------------------------

The non-overlapping latch starts the plate sequences from a later ``hold``,
and the charge that each event leaves on ``sum`` moved with it (design
notes, Charge left on sum by each event). With the reference NMOS of bit 0
at L 0.26 um the weight error of the ``packet`` bench rose to 0.961 % at tt
and read 1.118 % at ss, 0 C and 1.32 V. At that crossing the weight-1 packet
came out 0.36 % above the slope of the larger weights in the excitatory
port and 1.17 % below it in the inhibitory port. A charge that every event
leaves on ``sum`` adds to one port's packets and takes from the other's,
and a longer or shorter reference switch shifts it alike for both ports, so
it trades one port against the other. L 0.2 um balances them best of the
lengths tried (0.20, 0.22, 0.26 and 0.30 um): the worst weight error over
the three corners and the four crossings is 0.635 %. Bits 0 and 1 now have
the same reference NMOS.

Controller path lowered by ngspice
----------------------------------

ngspice lowers the case of d_cosim's ``sim_args``. The ``model`` bench wrote
the checkout's absolute path of ``build/rtl/controller.vvp`` into its copy
of the column level, so in a checkout whose path held an upper-case letter
Icarus was handed a file that did not exist. ngspice printed "Unable to open
input file", went on with no controller, and the bench failed much later
with "train: rst never falls". In a run of the controller alone through
d_cosim ngspice then stalled at the first time step instead, at no CPU load,
with standard input closed as well. The deck benches were spared because
signoff links the controller into each run folder under a lower-case name.
The command benches now do the same through ``cosim::column``, which links
the image into the run folder as ``controller.vvp`` and names it from there,
and ``cosim::check`` runs the controller alone with a loaded trim before any
block run, within a time limit of 20 s, so that a controller that cannot be
opened fails the bench at once with Icarus's complaint. The posts of the
deck benches with the controller read their ngspice log for the same
complaint.

Model's repayment below the floor
---------------------------------

In the long inhibitory burst the model fired after 435 excitatory units
where the transistors fired after 450. Below the floor the model shares each
packet between the selected units and the capacitance on ``sum``, and it took
the ratio of a unit to that capacitance from the weight-15 packets, which
measure it against Cint alone, and let ``sum`` rise towards ``vth``. On the
transistors ``sum`` settles near 0.83 V, short of ``vth``, and the gates of
the input pair, the switches and the wiring add to the capacitance there.
The model first took the share alone from the steps of ``sum`` in the floor
run, with ``sum`` still rising towards ``vth`` (0.00772 a unit at tt against
0.00956 from the packets). That matched the transistors' 450 units on the
column with the first bias and comparator, but it left ``sum`` 22 mV higher
than the transistors at the end of the burst, and on the column with the
held bias and the Schmitt stage, where the transistors fire after 435 units,
the model was one event late. Each step of ``sum`` below the floor is now
taken as s (E - level after the step), and a straight line through the
floor run's steps against the level after them gives both the share s and
the level E (``floor_unit`` 0.00885 and ``floor_swing`` 0.2316 V at tt). The
model then fires after 435 units like the transistors. The floor run saves
``sum`` as well and costs the same.

Model train stopped on the column with the held bias
----------------------------------------------------

On the column with the held bias and the comparator's Schmitt stage, the
``model`` bench's train at tt stopped at 367.0 us with "Timestep too small",
naming node ``ibias``. The third trip of the train came at 366.38 us, 0.88 us
into a strobe, ``accept`` fell 0.1 us later while the strobe was still high,
and the step control gave up as the strobe fell. The same deck ran past
380 us with the truncation tolerance at 1 in place of the benches' 7, and
failed at the same time with ``itl4`` raised to 50. The block runs, the
``model_leak`` train at tt and the ``model`` train at fast_hot on the same
column were not affected, and slow_cold was not run on it. No fix was made here, because neither the tolerance of
the column benches nor the circuit of the bias, the comparator or the
synapse latch belongs to the controller and the model. The case is the one
in which ``accept`` changes while a strobe is high, which the synapse
latch's rework addresses.

Column trains stopped at a strobe's fall after a trip
------------------------------------------------------

With the bias at 150 nA, the ``model`` train at tt stopped at 1621 us and
the ``model_leak`` train at 2102.005 us with "Timestep too small", naming
``ibias`` and ``vth``, in the same case as the stop at 367 us above: a trip
0.7 to 0.9 us into a strobe, ``accept`` falling while the strobe was high,
and the run giving up 4.7 ns into the strobe's 5 ns fall, with ``ev`` at
0.63 V. The nodes named are the bench's high-impedance inputs and not the
cause. A copy of the ``model_leak`` train's deck stopped again at the same
time, so the stop is repeatable. The same copy passed that fall with a
truncation tolerance of 6 in place of 7, with every spike at the same time
(within 5 ns) as in the run that stopped, and ran 2130 us in 953 s against
1032 s for the 2102 us of the run that stopped, beside three other runs on
the machine.

Wire loads of 2 fF on three inner nodes of the synapse's strobe gates
(``evb``, ``delayed``, ``holdn``) also passed that fall, but were dropped:
with them the ``model`` train at fast_hot stopped at 796.8 us in the same
way, and the ``model_leak`` train's ``out`` rose by 0.06 mV/us from the end
of the calibration reset, 30 times the drift without them, so that the leak
took 1.8 in place of 2.1 mV an operation and the transistors tripped before
the push (a level 17.7 mV above the model's). That drift stayed with a
truncation tolerance of 1 and went with a relative tolerance of 1e-5, so it
is a Newton solution accepted within the relative current tolerance of
1e-4 (about 60 pA on a node that carries the output stage's 0.4 uA), and
not a current of the circuit. The column benches keep a relative tolerance
of 1e-4, which the 160 us from power-up ran 54 % slower at 1e-5, and take
their idle drift from a transient window where it matters (``model``
bench).

A tolerance of 6 for every column bench was tried next: the ``model`` train
at slow_cold then stopped at 546.19 us, 100 ns after ``fire`` rose inside a
strobe, where the controller's ``accept`` falls through d_cosim. Copies of
the slow_cold train's deck stopped at every tolerance tried: at 1274.5 us
with 7, 546.19 us with 6, 491.2 us with 5, 1116.2 us with 3 and 870.104 us
with 1, ngspice's own tolerance for decks with XSPICE devices. The last is
104 ns after a falling clock edge, where the controller's registered
outputs leave d_cosim 100 ns after the edge. Each stop sits at a d_cosim
output event or at a strobe's fall after one, and which event it hits hangs
on where the time steps fall. At 6 the ``model_leak`` train ran through,
with the level before each push within 1.02 mV of the model, and the
``model`` trains at tt and fast_hot ran through at 7.

The column benches therefore stay at 7, where every deck bench of the
configuration ran through at every corner, and the ``model`` bench runs a
train that stops with "Timestep too small" once more at 6 and prints the
tolerance of the train it measured (``train_tolerance``); any other
failure, or a second stop, fails the bench. The ``model`` rows at slow_cold
are open in ``signoff/pending``: the cause inside ngspice or d_cosim was
not found, and neither the controller's output delay, the bridges' edges
nor ngspice's breakpoint options were tried.

Bias input raised to 150 nA
---------------------------

Once the diode was held at the tails' level, 100 nA into the bias gave the
op-amp's tail 200 nA at every corner. The first cut had been tuned with the
mirror's error in it (a tail of 262 to 387 nA), and at fast_hot the loop
with every top plate on ``sum`` fell to 53.4 degrees against the own row's
55, while the input pair's gate current no longer balanced the switches on
``sum`` (+3.05 pA against 2 pA). A ratio above one unit cannot be set
without redrawing the core, whose copies are single 10u/2u units, and a
diode of two units in series read 14 to 24 % off its ratio. The bias now
takes 150 nA into the one unit diode, which gives the tail of 300 nA that
the first budget had assumed. The idle current rises to 1.37 uA at tt, and
the source of ``ibias`` needs 0.21 V of headroom at slow_cold, after the
follower was widened and its level shift narrowed (the pin had sat at
1.04 V with 150 nA and the first sizes).
