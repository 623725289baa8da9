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

Slow crossing before the Schmitt stage
--------------------------------------

The ``slow_crossing`` bench run on the first cut's comparator and bias read
one rising edge of ``fire`` at every corner, with 0.016, 0.017 and 0.012 mV
between the trip points up and down at tt, slow_cold and fast_hot. On the
first cut's comparator with the present bias it read one edge and 0.021,
0.020 and 0.022 mV. With the Schmitt stage it reads one edge and 0.119, 0.150
and 0.102 mV.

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
