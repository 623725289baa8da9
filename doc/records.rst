Recorded runs
=============

These runs are kept outside CI because they are long or serve the datasheet
only. Each is repeated by the make target named in its heading, which calls
``signoff sim`` on the configuration in ``signoff/``. All figures are from the
schematic at the tt corner, without mismatch, and were recorded before the
core was drawn. The targets now simulate the extracted core.

Long inhibitory burst (make inhibit, make inhibit_model)
--------------------------------------------------------

The column, released from reset with code 16 and every event accepted,
receives 67 inhibitory events of weight 15 (1005 units) 4 us apart, and then
excitatory events of weight 15 until it trips. The model receives the same
burst 5 us after its own calibration reset has ended, with the parameters
that the block runs of the ``model`` bench give at tt (``signoff sim
signoff/iguron.toml inhibit_model --corner tt``). Both runs are from the
extracted core with every other block as a schematic, at tt without mismatch.

.. list-table::
   :header-rows: 1

   * - Figure
     - Transistors
     - Model
   * - Excitatory units to the trip
     - 450
     - 435
   * - Lowest value of the integrator output
     - -0.058 V, a dip below vss as packets arrive
     - 0.007 mV, the floor parameter
   * - Highest level of ``sum``
     - 0.828 V
     - not printed

The integrator output steps by 35.8 mV per event down to about 0.03 V, and
then sits at vss. From there on each inhibitory packet raises ``sum``
instead, to 0.827 V at the end of the burst, close to ``vth``. The first five
excitatory events bring ``sum`` back to the virtual ground, and the trip
follows the thirtieth, against 100 units from the reset level for a linear
integrator. The model holds its output at the floor and shares each further
packet between the selected units and the capacitance on ``sum``, and trips
one event earlier. Its calibration ended at code 15, as the column's does in
the ``model`` bench. The model's floor was first the end of the linear steps
(0.028 V) and is now the level where the output rests after the floor run
(0.007 mV at tt), which leaves the count at 435. The ratio of the unit to the
capacitance on ``sum`` is taken from the weight-15 packets, that is against
Cint alone, and the wiring and the switches on ``sum`` are left out of it,
which would slow the repayment.

The transistor run completes at tt with the deck as it was (6.3 CPU-minutes).
The run on an earlier synapse, before the longer reference devices of bits 0
and 1 and the smaller reset switch, had stopped with "timestep too small"
(see the design notes). The model run took 4.4 CPU-minutes, nearly all of it
in the block runs.

Step response in reset (make step)
----------------------------------

A 10 mV step on ``vreset`` with the loop closed through the reset switch and
every load of operation.

.. list-table::
   :header-rows: 1

   * - Figure
     - Value
   * - Overshoot
     - 3.57 %
   * - Phase margin from the overshoot (second-order relation)
     - 66.6 deg

Power-up cases (make power_up)
------------------------------

Two calibrations outside the port table's conditions, from the schematic at
tt without mismatch (``signoff sim signoff/iguron.toml power_up_supply
power_up_bias --corner tt``). In the first, ``vdd`` ramps from 0 over 20 us
with ``en`` tied to it through 1 kOhm and the bias current on from the start.
In the second, ``en`` rises at 20 us and ``ibias`` only at 80 us. With no
bias current at all the operating point of the column does not converge, so
the second run starts with 1 nA (1 % of the bias).

.. list-table::
   :header-rows: 1

   * - Case
     - Calibration time
     - Code
     - Threshold error after the transient
   * - Normal enable (``calibrate`` bench)
     - 95 us
     - 15
     - 0.18 mV
   * - ``en`` rising with ``vdd``
     - 75 us
     - 15
     - 0.07 mV
   * - ``ibias`` 60 us after ``en``
     - 95 us
     - 7
     - 4.72 mV

With ``en`` rising together with ``vdd`` the controller was reset, because
the first rising clock edge came while ``en`` was still below the logic
threshold, and the calibration was normal. A clock edge that arrives only
after ``en`` has risen would leave the controller's registers unknown, so the
requirement that ``en`` stays low while ``vdd`` ramps remains. With ``ibias``
late the first two decisions of the search were taken on an unbiased
comparator, the search ended at code 7 rather than at a range end, so it was
not repeated, and the threshold error was 4.7 mV against the specification's
2.5 mV. This is the failure that the port table's condition prevents
(``en`` low until ``ibias`` has flowed for 50 us). The case of a ``fire``
input stuck high or low is a case of the controller's ``logic`` bench.

Op-amp alone with a direct load (make opamp_load)
-------------------------------------------------

The op-amp with its bias, as a unity-gain follower with a capacitor directly
on ``out`` and ``sum`` tied to ``out``, so that Cint carries no signal. Loop
gain by the Tian probe between ``out`` and ``inn``, on the extracted core
(``signoff sim signoff/iguron.toml opamp_load --corner tt,slow_cold,fast_hot
--at cload=0,0.25p,0.5p,0.75p,1p``).

.. list-table::
   :header-rows: 1

   * - Load on ``out``
     - Phase margin, tt
     - slow_cold
     - fast_hot
   * - none
     - 72.1 deg
     - 79.5 deg
     - 67.6 deg
   * - 0.25 pF
     - 60.4 deg
     - 67.7 deg
     - 55.4 deg
   * - 0.5 pF
     - 52.6 deg
     - 59.7 deg
     - 47.8 deg
   * - 0.75 pF
     - 47.1 deg
     - 53.9 deg
     - 42.6 deg
   * - 1 pF
     - 43.0 deg
     - 49.6 deg
     - 38.8 deg

Interpolated, 55 degrees are kept up to 0.42 pF directly on ``out`` at tt,
0.70 pF at slow_cold and 0.26 pF at fast_hot. The same run on the schematic,
before the core was drawn, gave 49.2 degrees with 1 pF at tt and about
0.7 pF for 55 degrees. In the column ``out`` drives the comparator input and
the 370 kOhm ``vmem`` resistor, and Cint is shorted by the reset switch in
reset, so the reset loop has more margin than this follower with a bare
capacitor.

Ramp rates (make ramp_rates)
----------------------------

The ``calibrate`` bench ends by ramping ``vreset`` at 20 V/s from 5 mV below
the trip. The same calibration was run with the ramp four times slower
(5 V/s, bench ``calibrate_slow``), from the schematic at tt without mismatch
(``signoff sim signoff/iguron.toml calibrate calibrate_slow --corner tt``).

.. list-table::
   :header-rows: 1

   * - Ramp
     - Code
     - Threshold error after the transient
   * - 20 V/s
     - 15
     - 0.029 mV
   * - 5 V/s
     - 15
     - 0.017 mV

The two agree within 0.012 mV, inside the 0.1 mV of comparator lag that the
threshold budget allows, so the 20 V/s ramp of the ``calibrate`` bench is
slow enough.

Cost of ten events (make cost)
------------------------------

The calibrated column receives eight excitatory events of weights 12, 5, 15,
1, 9, 3, 7 and 10 and two inhibitory events of weights 4 and 6, 4 us apart
from 200 us, and each weight settles 1 us before its strobe. The 52 net units
keep the window free of spikes. The analysis pauses at 198 us, and the usage
that ngspice reports there and at 240 us gives the cost of the window. At the
pause ngspice prints "Too many iterations without convergence" and goes on,
with the first cut's synapse as well, and the run's figures are complete.

.. list-table::
   :header-rows: 1

   * - Figure
     - Value
   * - CPU time per event
     - 3.2 s
   * - Newton iterations per event
     - 1154
   * - Time points per event
     - 209
   * - Time points in 1 us after a strobe edge
     - 69

The CPU time depends on the load of the machine, and identical runs differed
by up to 30 %. The iterations and time points repeat from run to run. These
figures are from the schematic of the whole column. With the core's
extraction in place of its schematic (``signoff sim signoff/iguron.toml
event_cost --corner tt``, same synapse) an event cost 3.9 CPU-s, 1161
iterations and 209 time points, 69 of them in the microsecond after a strobe
edge. The iterations and points are those of the schematic within 1 %, and
the CPU time lies within the spread that the load of the machine gives.


Charge at the calibrated code and one code lower (make forced_code)
-------------------------------------------------------------------

The column without its controller, released from reset at a trim code set by
the bench with ``cal`` low, takes weight-1 events every 4 us until it trips
(bench ``charge_code``, every event accepted). The code is 15, which the
``calibrate`` bench finds at tt without mismatch, and 14. Extracted core, tt
(``signoff sim signoff/iguron.toml charge_code --corner tt --at code=15,14``).

.. list-table::
   :header-rows: 1

   * - Code
     - Reset level
     - Events per spike
     - Charge to the nominal trip
   * - 15
     - 0.59981 V
     - 105
     - 104.12 packets, -0.73 %
   * - 14
     - 0.59921 V
     - 105
     - 104.40 packets, -0.47 %

One code lower moves the reset level by 0.6 mV and the charge to the trip by
0.26 %, within the 0.5 % that the charge budget allows for this case. The
whole count does not move. The charge is referred to the corner's Cint from
the simulated netlist (1049.5 fF).

Crossings of the ranges (make crossings)
----------------------------------------

Each block's shortest bench, run once at four crossings of the
specification's ranges that the sign-off corners do not cover, on the
extracted core without mismatch (``signoff sim crossings/iguron.toml loop
openloop psrr threshold packet leak calibrate --corner
slow_cold_high,fast_hot_low,slow_fast_passives,fast_slow_passives
--samples 0``). slow_cold_high is ss at 0 C and 1.32 V with wcs passives,
fast_hot_low ff at 70 C and 1.08 V with bcs passives, slow_fast_passives ss
at 0 C and 1.08 V with bcs passives, and fast_slow_passives ff at 70 C and
1.32 V with wcs passives.

.. list-table::
   :header-rows: 1

   * - Figure
     - slow_cold_high
     - fast_hot_low
     - slow_fast_passives
     - fast_slow_passives
   * - Op-amp open-loop DC gain
     - 76.1 dB
     - 70.4 dB
     - 73.0 dB
     - 73.3 dB
   * - Loop phase margin
     - 78.5 deg
     - 67.8 deg
     - 64.4 deg
     - 80.9 deg
   * - PSRR at 1 kHz
     - 59.7 dB
     - 62.4 dB
     - 61.1 dB
     - 61.3 dB
   * - Threshold-swing error, no mismatch
     - 0.04 mV
     - 0.15 mV
     - 0.09 mV
     - 0.06 mV
   * - Largest trim step
     - 0.74 mV
     - 0.62 mV
     - 0.73 mV
     - 0.63 mV
   * - Excitatory packet slope
     - 2.757 fC
     - 2.268 fC
     - 2.275 fC
     - 2.751 fC
   * - Weight error of the packets (own row ``synapse_weights``)
     - 1.139 %
     - 0.408 %
     - 0.490 %
     - 0.996 %
   * - Net current into ``sum``
     - -0.27 pA
     - -4.93 pA
     - -0.42 pA
     - -0.43 pA
   * - Calibration time
     - 95.1 us
     - 95.1 us
     - 95.1 us
     - 95.1 us
   * - Threshold error after the calibration transient
     - 0.04 mV
     - 0.04 mV
     - 0.08 mV
     - 0.05 mV

Every block works at every crossing, and every locked row is met. One own
row is missed: at fast_hot_low the input pair draws 7.6 pA out of ``inn``
against 5.7 pA at fast_hot, while the switches on the node put in less at
the lower supply, so the net current into ``sum`` is -4.9 pA against the
2 pA of the row ``sum_leak``. It stays an open item. The row
``synapse_weights`` was added after this set and its packet bench was run
again at the four crossings (``signoff sim crossings/iguron.toml packet``,
same circuits). At slow_cold_high the inhibitory weight-15 packet reads
1.139 % above 15 times the weight-1 packet, against the row's 1 %, because
the weight-1 packet carries the per-event charge of the switches (about
-0.04 fC, 1.3 % of a unit) and the larger weights carry it only once. This
too stays an open item. The loop phase margin
at slow_fast_passives, 64.4 degrees, is below the 65 degrees that the plan
aims at on the sign-off corners and above the specification's 55 degrees.
The first ``calibrate`` runs of this set stopped without a trip at three of
the four crossings, because the bench's events were counted for a Cint of
100 units; the bench now gives 103 units before its ramp (see the design
notes).

Charge per spike at mismatch seeds (make worst_seed)
----------------------------------------------------

The ``charge`` bench and the ``neuron`` train at four mismatch seeds at tt, on
the extracted core (``signoff sim crossings/iguron.toml charge neuron --corner
tt --samples 4``). The charge bench prints Vo, the reset level less
``vreset`` that calibration leaves on the virtual ground.

.. list-table::
   :header-rows: 1

   * - Sample
     - Vo
     - Events per spike
     - Charge per spike
     - Charge to the nominal trip
     - Spikes of the neuron train
   * - 1
     - +0.45 mV
     - 106
     - +1.06 %
     - 105.02 packets, +0.13 %
     - 4
   * - 2
     - +1.19 mV
     - 104
     - -0.85 %
     - 103.19 packets, -1.62 %
     - 4
   * - 3
     - +0.70 mV
     - 104
     - -0.85 %
     - 103.43 packets, -1.39 %
     - 4
   * - 4
     - -1.58 mV
     - 106
     - +1.06 %
     - 105.30 packets, +0.40 %
     - 4

The charge to the trip moves with Vo by about 0.7 % per mV between samples
2 and 4, against the 0.4 % per mV of the packet gain alone, because the
threshold error of each seed adds to it. Every seed stays within the 2 %
that the charge budget aims at. The neuron train of four bursts worth 1.2
thresholds and one worth 0.6 fired four times at every seed.

The ``balanced`` deck runs the calibrated column at the same four seeds with
40 pairs of weight-8 events, an excitatory strobe 0.5 us after each falling
clock edge and an inhibitory one 0.5 us after the next rising edge
(``signoff sim crossings/iguron.toml balanced --corner tt --samples 4``, part
of ``make worst_seed``). An idle window of 100 us before the train gives the
drift, which is taken out of the net change of ``out`` over the 399 us of the
train. The same deck without mismatch gave -0.21 % a pair with Vo at
-0.19 mV.

.. list-table::
   :header-rows: 1

   * - Sample
     - Vo
     - Weight-8 excitatory packet
     - Net change over 40 pairs
     - Net change a pair, against the packet
   * - 1
     - +0.45 mV
     - 19.11 mV
     - +1.52 mV
     - +0.20 %
   * - 2
     - +1.19 mV
     - 19.20 mV
     - +9.04 mV
     - +1.18 %
   * - 3
     - +0.70 mV
     - 19.11 mV
     - +3.63 mV
     - +0.48 %
   * - 4
     - -1.58 mV
     - 18.91 mV
     - -12.91 mV
     - -1.71 %

Balanced traffic drifts by about 1.0 % of a packet a pair for each mV of Vo,
against the 0.8 % a pair per mV of the packet gain alone. The rest comes
from the mismatch of the two synapses' units, which differs from seed to
seed. At the worst seed, 40 balanced pairs of weight 8 move ``out`` by
12.9 mV, about 5 % of the threshold swing.

Bias mirror at its ratio (make mirror)
--------------------------------------

The bias diode's drain is held at the level of the op-amp's tail (see the
design notes). The runs below are ``signoff sim signoff/iguron.toml`` on the
extracted core with every other block as a schematic, at each corner without
mismatch. "Before" is the first cut's bias and comparator with the leak cell
in the column, "after" the present bias, leak cell and comparator with its
Schmitt stage. The column benches at tt (``calibrate``, ``charge``,
``neuron``, ``idle``) ran on a copy whose column level holds ``leak`` low.
Their "before" figures and those of ``threshold`` are from the CI run of the
first cut that the README reports.

.. list-table::
   :header-rows: 1

   * - Figure
     - Before, tt / slow_cold / fast_hot
     - After, tt / slow_cold / fast_hot
   * - Op-amp tail
     - 262.5 / 237.4 / 387.1 nA
     - 200.7 / 199.3 / 203.0 nA
   * - Comparator tail
     - 137.8 / 124.1 / 204.1 nA
     - 105.3 / 104.1 / 106.7 nA
   * - ``tail.ratio_error_pct``
     - 36.3 / 23.0 / 101.5 %
     - 4.9 / 4.0 / 5.8 %
   * - Voltage at ``ibias``
     - 0.108 / 0.174 / 0.038 V
     - 0.845 / 0.993 / 0.560 V
   * - Open-loop DC gain
     - 73.98 / 72.98 / 73.29 dB
     - 74.78 / 73.54 / 75.07 dB
   * - Loop phase margin
     - 70.7 / 75.3 / 68.8 deg
     - 65.6 / 71.3 / 59.3 deg
   * - Loop unity-gain frequency
     - 740 / 724 / 1016 kHz
     - 539 / 583 / 487 kHz
   * - Phase margin with every top plate on ``sum``
     - 62.1 / not measured / 60.3 deg
     - 58.3 / not measured / 53.4 deg
   * - PSRR at 1 kHz
     - 60.3 / 59.5 / 62.8 dB
     - 58.3 / 58.2 / 58.1 dB
   * - Overshoot of the 10 mV step, phase margin from it
     - 4.11 / 3.26 / 3.85 %, 65.8 / 67.0 / 66.2 deg
     - 7.37 / 5.15 / 10.90 %, 61.7 / 64.4 / 57.6 deg
   * - Net current into ``sum``, worst level
     - -0.99 / -0.42 / -0.05 pA
     - -0.69 / -0.35 / +3.05 pA
   * - Bias loop, settling after ``ibias`` arrives
     -
     - 22.4 / 21.8 / 31.3 us
   * - Bias loop, phase margin from the step of ``ibias``
     -
     - 64.4 / 68.3 / 70.6 deg
   * - Idle current at tt
     - 0.980 uA
     - 0.910 uA
   * - Threshold error at tt, worst of 20 seeds
     - 0.32 mV
     - 0.42 mV
   * - Largest trim step at tt, fewest codes to a range end
     - 0.69 mV, 9 codes
     - 0.70 mV, 11 codes
   * - Calibration at tt, time and threshold error
     - 95.1 us, 0.013 mV
     - 95.1 us, 0.056 mV
   * - Charge per spike at tt, weight-1 events per spike
     - 0.11 %, 105
     - 0.105 %, 105
   * - Spikes of the neuron train at tt
     - 4
     - 4

The threshold bench took 1436 CPU-seconds for its 20 seeds at tt, 72 s a
seed, and 1634 CPU-seconds in a second run with the bias leaf's nodeset on
``nb`` (same figures), while the first cut took 55 and 63 s for two seeds on
the same loaded machine. The trip sweep runs slower through the Schmitt
stage. In the first run the operating point with ``cal`` low fell back from
gmin stepping to source stepping at one seed (54 s), which the nodeset
avoids.

Phase margin with every top plate on sum at fast_hot
----------------------------------------------------

The own row ``phase_margin_strobe`` reads 53.4 degrees at fast_hot against
55 degrees once the op-amp runs at its mirror ratio. The core's sizes are
fixed with its layout, so three changes outside the core were tried by hand
on copies of the fast_hot run folders of ``loop`` and ``loop_strobe`` (before
the Schmitt stage, when the row read 52.8 degrees):

.. list-table::
   :header-rows: 1

   * - Attempt
     - Figure
   * - Comparator input devices 4 of 2.5u/2u a side in place of 4u/2u
     - 52.9 deg with every top plate on ``sum``, 58.9 deg for the loop
   * - The first cut's 0.94 pF back on ``nb``
     - 59.2 deg for the loop (58.7 deg without)
   * - ``vmem`` resistor 100, 160 and 200 um long in place of 120 um
     - 51.6, 53.4 and 52.8 deg with every top plate on ``sum``

None of them reaches 55 degrees with margin. The loop phase margin of the
specification's row stays met (59.3 degrees at fast_hot). The op-amp's second
stage carries 278 nA at fast_hot, where the first cut's mirror error gave it
540 nA, and its transconductance falls from 10.1 to 6.0 uS.

The row is met again since the bias takes 150 nA (63.4, 67.4 and 57.9
degrees, see "Bias input at 150 nA").

Net current into sum at fast_hot
--------------------------------

With the op-amp's tail at its ratio, the input pair's gate current at
fast_hot falls from 5.74 to 2.17 pA, while the reset switch puts in 2.27 pA,
each synapse's top-plate switches 1.52 pA and the leak cell's switch (a
transmission gate at first) 0.38 pA, so the net current reads 3.53 pA. With
the leak cell's S1 and S3 as single NMOS devices the leak cell draws 0.10 pA
instead, and the net current reads 3.05 pA, against the 2 pA of the own row
``sum_leak``. The rest comes from the PMOS of the reset switch and of the
synapses' top-plate switches, which lie outside this change.

With the bias at 150 nA the input pair draws 4.15 pA at fast_hot and the net
current reads +1.07 pA, so the row is met again.

Slow crossing before the Schmitt stage
--------------------------------------

The ``slow_crossing`` bench run on the first cut's comparator and bias read
one rising edge of ``fire`` at every corner, with 0.016, 0.017 and 0.012 mV
between the trip points up and down at tt, slow_cold and fast_hot. On the
first cut's comparator with the present bias it read one edge and 0.021,
0.020 and 0.022 mV. With the Schmitt stage it reads one edge and 0.119, 0.150
and 0.102 mV.

Synapse drawn with one bit slice (comparison at tt)
---------------------------------------------------

The synapse schematic is drawn by hand with the weight latch, the plate
sequence and the plate switches of one bit drawn once, as the leaf
``synapse_bit``, and placed four times. The length of the slice's reference
NMOS is its parameter ``lref`` (0.26, 0.2, 0.13 and 0.13 um for bits 0 to
3). Before, the same circuit was written by a script. The flattened netlists
of the two schematics hold the same 266 elements (206 MOS, 15 cap_cmim and
45 cparasitic) with equal nets, sizes, junction areas and wire loads. The
``packet`` and ``charge`` benches were run at tt on both netlists
(``signoff sim signoff/iguron.toml packet charge --corner tt``), with the
extracted core and every other block as a schematic.

.. list-table::
   :header-rows: 1

   * - Figure
     - Written by the script
     - Drawn with the slice
   * - Excitatory charge of weights 1, 2, 4, 8, 15
     - 2.5197, 5.0170, 10.0240, 20.0750, 37.7285 fC
     - 2.5190, 5.0167, 10.0240, 20.0751, 37.7293 fC
   * - Inhibitory charge of weights 1, 2, 4, 8, 15
     - 2.4847, 4.9915, 10.0024, 20.0181, 37.6002 fC
     - 2.4851, 4.9915, 10.0017, 20.0184, 37.6012 fC
   * - Weight error, excitatory and inhibitory (``synapse_weights``)
     - -0.542 %, 0.886 %
     - -0.515 %, 0.871 %
   * - Weight-1 events per spike, charge per spike
     - 105, 0.105 %
     - 105, 0.105 %
   * - Charge to the nominal trip
     - 104.103 packets, -0.750 %
     - 104.102 packets, -0.750 %
   * - Last step before the trip, Vo
     - 2.3929 mV, -0.186 mV
     - 2.3934 mV, -0.186 mV

The charge figures agree to the last digit of the trip count and of the last
step. The packets differ by at most 0.001 fC, 0.04 % of a weight-1 packet,
and the weight errors, which divide by the weight-1 packet, by up to 0.027
points. The hierarchy changes the order in which ngspice numbers the nodes,
so the matrix is factored in another order and its round-off differs. On
``sum`` that round-off is set by the 18 S of each Cint unit's plate resistor
(design notes, Leakage read from a transient) and does not shrink with the
tolerances. With a relative tolerance of 1e-5 and ``trtol`` of 1, in copies
of the same decks run directly in ngspice, the weight errors read -0.430 %
and 0.848 % on the script's netlist and -0.470 % and 0.838 % on the drawn
one, and the three empty windows spread by 0.001 fC in either run, as they
do at the common tolerances.

The planted fault ``weight8_seven_units`` builds the weight-8 bit of the
drawn schematic from seven units. Both ports share the cell, so both lose
one unit in eight. In the faults group of ``signoff run signoff/iguron.toml
--only faults`` the ``packet`` bench read a weight error of 12.866 % at tt,
12.481 % at slow_cold and 13.054 % at fast_hot against the row's 1 %. The
group's run on the clean copy, which runs every row, did not finish, so that
run gave no verdict.

Latch race on the synapse alone (latch_race)
--------------------------------------------

The ``latch_race`` bench holds ``sum`` at 0.6 V through 100 Ohm and drives
the excitatory synapse's inputs through 1 kOhm with 5 ns edges, with the
inhibitory port's input inverter on ``accept`` as in the column. Single
events at trtol 1 first find, by bisection to within 10 ps, the last offset
at which a rising and a falling ``accept`` still reach the latch before the
strobe's rise. A run of 38 events at trtol 1 and again at trtol 7 then
sweeps ``accept`` from 100 ps before to 100 ps after each of these points
(steps down to 2.25 ps), through the strobe and across its fall, and the
weights across the fall, at the strobe timing of the port table. Its figure
is the largest distance of an event's charge from no packet or from the full
weight-15 packet, in percent of that packet: from the nearer of the two where
``accept`` races the rise, and from the one that the port table defines for
every other event. The old latch was run in a copy
of the previous revision with the same bench (``signoff sim
signoff/iguron.toml latch_race --corner tt,slow_cold,fast_hot``), schematic.

.. list-table::
   :header-rows: 1

   * - Latch
     - Corner
     - Capture point, rising and falling accept
     - trtol 1
     - trtol 7
     - Worst event
   * - old
     - tt
     - -240.2 ps, -93.8 ps
     - 0.008 %
     - 13.299 %
     - accept rises 100 ps after the fall
   * - old
     - slow_cold
     - -377.0 ps, -269.5 ps
     - 0.003 %
     - 0.015 %
     - accept falls near its capture point
   * - old
     - fast_hot
     - -142.6 ps, +23.4 ps
     - 0.037 %
     - 77.580 %
     - weights rise as the strobe falls
   * - non-overlapping
     - tt
     - -728.5 ps, -718.8 ps
     - 0.002 %
     - 0.002 %
     - accept falls 100 ps after the fall
   * - non-overlapping
     - slow_cold
     - -1265.6 ps, -1177.7 ps
     - 0.002 %
     - 0.005 %
     - accept falls 100 ps after its capture point
   * - non-overlapping
     - fast_hot
     - -582.0 ps, -562.5 ps
     - 0.004 %
     - 0.204 %
     - accept falls near its capture point

On the old latch every event at trtol 1 delivers none or all of its packet,
and at trtol 7 spurious packets appear: bit 1 (13.3 %) at tt, and bits 2
and 3 (77.6 %) at fast_hot whenever ``accept`` rises during the strobe or
the weights rise as it falls. The non-overlapping latch with its keeper
(design notes, Synapse latch at the strobe's edges) stays within 0.21 % at
both tolerances and every corner. Offsets are taken between the starts of
the 5 ns edges. The new latch closes earlier in the strobe's edge, so
``accept`` must now change about 0.6 to 1.3 ns before the edge starts to
count for that strobe. The bench took 143 CPU-s at tt (user and system
time, 23 single events and two runs of 38 events), and 167 CPU-s in a later
run while the machine was more loaded.

The packet, charge and leak benches ran at the three corners with the
non-overlapping latch (``signoff sim signoff/iguron.toml packet charge
leak --corner tt,slow_cold,fast_hot``, extracted core, other blocks as
schematics). The previous latch's packet figures are from the runs above at
tt and from the script-written schematic at slow_cold and fast_hot, and its
charge figures from the CI run in Iguron (Results).

.. list-table::
   :header-rows: 1

   * - Figure
     - tt
     - slow_cold
     - fast_hot
   * - Weight error (``synapse_weights``), previous latch
     - 0.871 %
     - 0.645 %
     - 0.925 %
   * - Weight error, non-overlapping latch
     - 0.961 %
     - 0.603 %
     - 0.885 %
   * - Charge per spike, previous latch
     - 0.11 %
     - 0.52 %
     - 0.39 %
   * - Charge per spike, non-overlapping latch (105 events a spike)
     - 0.105 %
     - 0.515 %
     - -0.387 %
   * - Charge to the nominal trip, non-overlapping latch
     - 104.089 packets, -0.763 %
     - 104.600 packets, +0.134 %
     - 104.350 packets, -1.005 %
   * - Net current into ``sum``, both latches
     - -1.013 pA
     - -0.420 pA
     - -0.432 pA

The weight error at tt rose by 0.09 points, to 0.961 % against the row's
1 %. It is set by the charge that each event leaves on ``sum``, which
depends on the timing of the plate sequence (design notes, Charge left on
sum by each event), and the sequence now starts from a later ``hold``.
The other corners moved down. The devices on ``sum`` are unchanged, so the
net current is too.

Loop with every top plate on sum (loop_strobe)
----------------------------------------------

Phase margin of the reset loop with accepted weight-15 strobes of both ports
still high, from ``signoff sim signoff/iguron.toml loop_strobe --corner
tt,slow_cold,fast_hot`` with the latches set by the bench's resistors,
extracted core, other blocks as schematics. The tt and fast_hot figures
before were 62.1 and 60.3 degrees, with nodesets, and slow_cold printed
none.

.. list-table::
   :header-rows: 1

   * - Figure
     - tt
     - slow_cold
     - fast_hot
   * - Phase margin (``phase_margin_strobe``)
     - 62.115 deg
     - 64.700 deg
     - 60.295 deg
   * - Unity-gain frequency
     - 696 kHz
     - 652 kHz
     - 953 kHz
   * - Loop gain at 10 Hz
     - 73.97 dB
     - 72.98 dB
     - 73.28 dB

Weight linearity at the slow, cold, high-supply crossing
--------------------------------------------------------

At ss, 0 C and 1.32 V (``slow_cold_high``) the row ``synapse_weights`` read
1.139 % with the previous latch and 1.118 % with the non-overlapping latch,
from the charge that each event leaves on ``sum`` (design notes, Reference
switch of bit 0 after the latch change). One design attempt balances that
charge between the ports by the length of bit 0's reference NMOS. Weight
errors from ``signoff sim signoff/iguron.toml packet --corner
tt,slow_cold,fast_hot`` and ``signoff sim crossings/iguron.toml packet
--corner slow_cold_high,fast_hot_low,slow_fast_passives,fast_slow_passives
--samples 0``, extracted core, other blocks as schematics:

.. list-table::
   :header-rows: 1

   * - L of bit 0
     - tt
     - slow_cold
     - fast_hot
     - slow_cold_high
     - fast_hot_low
     - slow_fast_passives
     - fast_slow_passives
   * - 0.30 um
     - not run
     - not run
     - not run
     - 1.476 %
     - not run
     - not run
     - not run
   * - 0.26 um (before)
     - 0.961 %
     - 0.603 %
     - 0.885 %
     - 1.118 %
     - not run
     - not run
     - not run
   * - 0.22 um
     - 0.581 %
     - 0.569 %
     - 0.150 %
     - 0.768 %
     - 0.203 %
     - 0.425 %
     - 0.434 %
   * - 0.20 um (kept)
     - 0.441 %
     - 0.565 %
     - 0.504 %
     - 0.635 %
     - 0.253 %
     - 0.427 %
     - 0.218 %

With 0.2 um the charge, leak and latch benches at the three corners
(``signoff sim signoff/iguron.toml charge leak latch_race``):

.. list-table::
   :header-rows: 1

   * - Figure
     - tt
     - slow_cold
     - fast_hot
   * - Weight-1 events per spike
     - 105
     - 105
     - 106
   * - Charge per spike against Cint times 0.25 V
     - 0.105 %
     - 0.515 %
     - 0.562 %
   * - Charge to the nominal trip
     - 104.63 packets, -0.251 %
     - 104.67 packets, +0.203 %
     - 105.47 packets, +0.056 %
   * - Net current into ``sum``
     - -1.013 pA
     - -0.420 pA
     - -0.433 pA
   * - ``latch_race``
     - 0.006 %
     - 0.005 %
     - 0.205 %

The weight-1 packet moved towards its nominal value at every corner: the
charge to the nominal trip came from -0.763, +0.134 and -1.005 % to -0.251,
+0.203 and +0.056 %. At fast_hot the trip now follows the 106th event
instead of the 105th, so the charge per spike, which counts whole events,
reads 0.562 % against 0.387 % before, within the specification's 3 %. The
devices on ``sum`` are unchanged, and the net current moves only in its last
digit. The change is kept and the crossing is met. The planted fault
``weight8_seven_units`` on this schematic reads 12.444, 12.415 and 12.742 %
at tt, slow_cold and fast_hot in the ``packet`` bench of a patched copy.

Controller testbench on the flow's netlist (run by hand)
--------------------------------------------------------

The controller testbench and the reset test were run once in Icarus on the
final netlist of ``signoff sim signoff/iguron.toml flow`` (``6_final.v``) in
place of the RTL, with the PDK's Verilog cell models
(``sg13g2_stdcell.v`` and ``sg13g2_udp.v``). Icarus does not support the
models' timing paths, so the run has zero delay. The netlist drives ``leak``
through a buffer from one ``sg13g2_xor2_1`` whose inputs are the outputs of
the two toggle flops, one on each clock edge, so that each edge changes one
input of the gate.

.. list-table::
   :header-rows: 1

   * - Figure
     - RTL
     - Final netlist
   * - Failed checks of the controller testbench
     - 0 of 1140
     - 0 of 1140
   * - Output bits unknown or wrong after reset
     - 0 of 32
     - 0 of 32
   * - Enable to done, repeated search, en 1 ns after a rising edge
     - 129.999 us
     - 129.999 us

Long inhibitory burst with the share below the floor (make inhibit, make inhibit_model)
----------------------------------------------------------------------------------------

The burst of the earlier record was run again on the column with the leak
cell in place (leak off), first with the first bias and comparator and then
with the held bias and the comparator's Schmitt stage, and on the model with
its parameters below the floor taken from the floor run. All runs are from
the extracted core with every other block as a schematic, at tt without
mismatch (``signoff sim signoff/iguron.toml inhibit`` and
``inhibit_model``).

.. list-table::
   :header-rows: 1

   * - Column
     - Transistors
     - Model, share alone
     - Model, share and level
   * - First bias and comparator
     - 450 units
     - 450 units
     - not run
   * - Held bias, Schmitt stage
     - 435 units
     - 450 units
     - 435 units

On the present column the transistors reach 0.815 V before the 29th
excitatory event and 0.851 V after it, 1.3 mV above the trip, so the count
turns on about a millivolt. With the share and the level E the model is
5.7 mV above the transistors before that event, and with the share alone it
was 33 mV below them, about one event. ``sum`` peaks at 0.828 V on the
transistors and the lowest value of ``out`` is -0.062 V. The fitted
parameters are ``floor_unit`` 0.00885 and ``floor_swing`` 0.2316 V. The
transistor run took 7.9 CPU-minutes and each model run about 5.

Power-up cases with the shorter calibration (make power_up)
-----------------------------------------------------------

The two power-up cases were run again on the column with the leak cell
(leak off) and the controller with one clock of settling, from the extracted
core with every other block as a schematic, at tt without mismatch.

.. list-table::
   :header-rows: 1

   * - Case
     - Calibration time
     - Code
     - Threshold error after the transient
   * - Normal enable (``calibrate`` bench)
     - 75.1 us
     - 15
     - 0.020 mV
   * - ``en`` rising with ``vdd``
     - none
     - unknown
     - no trip
   * - ``ibias`` 60 us after ``en``
     - 75.1 us
     - 7
     - 4.63 mV

With ``en`` rising together with ``vdd`` the controller never saw ``en``
low. Its input inverter holds ``en_b`` low while ``vdd`` ramps, so the
bridge passes ``en`` high from the first time step, the registers are never
cleared, and ``done`` and the trim code stay at the bridges' unknown level.
The same run on the revision before the leak cell and the shorter
calibration gives the same result, so the earlier record no longer holds
for this column level. The port table's requirement that ``en`` stays low while
``vdd`` ramps is therefore needed. With ``ibias`` late the search again
ended at code 7, with 4.63 mV of threshold error.

Bias input at 150 nA (make mirror)
----------------------------------

With the diode held at the level of the tails, 100 nA into the bias gave
the op-amp a tail of 200 nA at every corner, against the 262 to 387 nA that
the first cut's diode had let through and on which its compensation and the
balance of currents on ``sum`` had been set. Two own rows then failed at
fast_hot: the loop with every top plate on ``sum`` and the net current into
``sum``. A diode of two units in series (a ratio of two with the same unit)
was tried first and read 16.1, 14.4 and 17.3 % off its ratio on the op-amp's
tail and 22.3, 20.1 and 23.8 % on the comparator's at tt, slow_cold and
fast_hot, because drain-induced barrier lowering at L of 2 um acts on the
upper device of the stack alone. The bias now takes 150 nA into the one unit
diode. The runs are ``signoff sim signoff/iguron.toml`` on the extracted
core with every other block as a schematic, without mismatch, and the
crossing ``fast_hot_low`` from ``crossings/iguron.toml``.

.. list-table::
   :header-rows: 1

   * - Figure
     - 100 nA, tt / slow_cold / fast_hot
     - 150 nA, tt / slow_cold / fast_hot
   * - Op-amp tail
     - 200.7 / 199.3 / 203.0 nA
     - 301.4 / 299.4 / 303.9 nA
   * - Comparator tail
     - 105.3 / 104.1 / 106.7 nA
     - 158.4 / 156.7 / 160.0 nA
   * - ``tail.ratio_error_pct``
     - 4.9 / 4.0 / 5.8 %
     - 5.2 / 4.3 / 6.1 %
   * - Voltage at ``ibias``
     - 0.845 / 0.993 / 0.560 V
     - 0.739 / 0.868 / 0.537 V
   * - Open-loop DC gain
     - 74.78 / 73.54 / 75.07 dB
     - 73.55 / 72.23 / 74.01 dB
   * - Loop phase margin
     - 65.6 / 71.3 / 59.3 deg
     - 72.8 / 78.9 / 65.2 deg
   * - Loop phase margin, every top plate on ``sum``
     - 58.3 / not measured / 53.4 deg
     - 63.4 / 67.4 / 57.9 deg
   * - PSRR at 1 kHz
     - 58.3 / 58.2 / 58.1 dB
     - 61.3 / 61.2 / 61.1 dB
   * - Step overshoot
     - 7.37 / 5.15 / 10.90 %
     - 4.40 / 3.34 / 6.79 %
   * - Net current into ``sum``
     - +0.69 / +0.35 / +3.05 pA
     - -1.24 / -0.54 / +1.07 pA
   * - ``bias_start`` settling, phase margin
     - 22.4 / 21.8 / 31.3 us, 64.4 / 68.3 / 70.6 deg
     - 17.2 / 17.6 / 17.1 us, 65.6 / 68.8 / 67.7 deg
   * - Idle current, tt
     - 0.910 uA
     - 1.375 uA

The follower is now 4u/1u in place of 1u/1u and the level-shifting PMOS
0.6u/1u in place of 0.15u/1u, which brings the pin 0.12 V lower at
slow_cold and leaves the cascode at 0.10 V of drain-source voltage at
fast_hot, where its current is still within 1 % of its value in saturation. The
``calibrate`` bench at tt reads a calibration time of 75.1 us and 0.017 mV
of threshold error after the transient with 150 nA. The pin capacitor is 36 um square (about 2 pF) in place of 30 um. At the
crossing ``fast_hot_low`` the pin sits at 0.51 V and the tails are 0.65 %
and 5.89 % off their ratio.

Current into sum at the fast, hot, low-supply crossing
------------------------------------------------------

At ff, 70 C and 1.08 V (``fast_hot_low``) the net current into ``sum`` is
out of the node, because the input pair's gate current grows as the supply
falls while the junction and overlap currents of the PMOS switches on
``sum`` shrink with it. Three attempts were made, each run with the
``leak`` bench (``signoff sim crossings/iguron.toml leak --corner
fast_hot_low --samples 0``, and the sign-off corners from
``signoff/iguron.toml``).

.. list-table::
   :header-rows: 1

   * - Attempt
     - fast_hot_low
     - fast_hot
     - tt
   * - Column before the attempts (first cut's bias, leak cell with
       transmission gates, extracted core)
     - -4.73 pA
     - -0.05 pA
     - -0.99 pA
   * - Input pair of L 6 um in place of 8 um, core as a schematic
     - -1.55 pA
     - +3.33 pA
     - -0.41 pA
   * - Input pair of L 4 um, core as a schematic
     - +3.43 pA
     - +5.49 pA
     - +0.03 pA
   * - Leak cell with NMOS switches on its top plate, bias at 100 nA
     - -4.28 pA
     - +3.05 pA
     - +0.69 pA
   * - Bias at 150 nA (present column)
     - -3.36 pA
     - +1.07 pA
     - -1.24 pA

The core as a schematic reads the same as its extraction to within 0.5 pA
(+0.46 against -0.05 pA at fast_hot, -4.69 against -4.73 pA at the
crossing). Less gate area on ``inn`` moves both supplies by the same
amount, about 1.5 pA per micrometre of length, while the spread between
them stays near 5 pA. At 8 um the crossing reads -4.7 pA, at 6 um fast_hot
reads +3.3 pA, and no length meets 2 pA at both (the lengths that meet it
at fast_hot are above 6.9 um, those that meet it at the crossing below
6.3 um). The length of the input pair also sets its offset and is drawn in
the core, so it was left at 8 um. The crossing stays open at -3.36 pA,
listed in ``signoff/pending``.
