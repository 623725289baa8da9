Iguron neuron column
====================

Iguron is a microwatt integrate-and-fire neuron column for an event-based
image sensor, on IHP SG13G2. Weighted pixel events arrive on an excitatory
and an inhibitory port. Each accepted event moves a switched-capacitor charge
packet into a charge integrator, and a continuous-time comparator fires a
spike when the integrator output has risen by the threshold swing
``vth - vreset`` (0.25 V). A SystemVerilog controller resets the integrator
for one, two, four or eight clock periods after each spike (the refractory
period), and a leak capacitor of one synapse unit can pull the integrator
output back towards its reset level once every one, two or four clock
periods. At every enable the controller calibrates the column by a
successive-approximation search of a 5-bit trim DAC in the op-amp's first
stage, so that the offsets of the op-amp and the comparator cancel in the
threshold swing, or loads a given trim code.

The integrator is a two-stage Miller op-amp whose compensation capacitor Cc
runs in series with an rppd nulling resistor Rz from the first-stage output
to the output. Cint is 100 cap_cmim units equal to the synapse unit, so a
weight-1 train fires after about 105 events. Devices are sg13_lv MOS,
cap_cmim and rppd only.

Block diagram
-------------

::

               exc_ev, exc_w[3:0]        inh_ev, inh_w[3:0]
                      |                         |
                 +---------+               +---------+        +------+
      vth, vreset| synapse |               | synapse |vreset  | leak |<-- leak
                 +----+----+               +----+----+        +--+---+
                      |          sum            |                |  | bottom plate
                      +-----------+-------------+----------------+  | to out
                                  |       +-------- Cint (100 x 10 fF) ---+
                                  |       |                               |
                                  +---+---+--- reset_switch (rst) --------+
                                      |                                   |
                               inn  --+-|-\                               |
                                        |  >-- opamp, Cc + Rz ------------+-- out
                             vreset ----|+/         ^                     |
                                                    | la, lb              +-- rppd -- vmem
                                               trim_dac <-- trim[4:0]     |
                                                                          |
                                    vth or vreset (cal) --+-- comparator -+
                                                          |   (Schmitt output)
                                                        fire
                                                          |
      clk, en, leak_rate[1:0], refractory[1:0],      +------------+
      trim_load, trim_in[4:0] ---------------------> | controller | --> rst, cal, trim[4:0],
                                                     | (d_cosim)  |     accept, leak, spike,
                                                     +------------+     done, trim_code[4:0]
      ibias  --> bias (diode held at the tail's level) --> nb (op-amp, trim DAC, comparator)

The integrator core (op-amp with Cc and Rz, trim DAC with its half unit,
Cint) is drawn in Magic. The bias, reset switch, comparator, synapses and
leak cell are xschem schematics, and the controller is SystemVerilog.

Pins
----

.. list-table::
   :header-rows: 1
   :widths: 22 10 18 50

   * - Pin
     - Direction
     - Level
     - Function
   * - vdd, vss
     - supply
     - 1.08 to 1.32 V
     - one supply for the column and its logic
   * - ibias
     - in
     - 150 nA
     - bias current sunk into the column
   * - vreset
     - in
     - 0.6 V
     - reset level of the integrator and synapse reference
   * - vth
     - in
     - 0.85 V
     - comparator threshold and synapse reference
   * - clk
     - in
     - 100 kHz
     - controller clock
   * - en
     - in
     - logic
     - enable, asynchronous
   * - exc_ev, inh_ev
     - in
     - logic
     - event strobes
   * - exc_w[3:0], inh_w[3:0]
     - in
     - logic
     - event weights
   * - leak_rate[1:0]
     - in
     - logic
     - 0 no leak; 1, 2, 3 one leak operation every 1, 2 and 4 clock periods
   * - refractory[1:0]
     - in
     - logic
     - 0 to 3: reset held 1, 2, 4 and 8 clock periods after a spike
   * - trim_load
     - in
     - logic
     - 1: skip the search and use ``trim_in``
   * - trim_in[4:0]
     - in
     - logic
     - trim code loaded when ``trim_load`` is 1
   * - trim_code[4:0]
     - out
     - logic
     - trim code in use, valid while ``done`` is high
   * - spike
     - out
     - logic
     - one clock period high per spike
   * - done
     - out
     - logic
     - calibration finished
   * - vmem
     - out
     - analog
     - integrator output for test, through a 370 kOhm rppd

Operating conditions
--------------------

.. list-table::
   :header-rows: 1
   :widths: 45 55

   * - Condition
     - Value
   * - Supply
     - 1.08 to 1.32 V
   * - Temperature
     - 0 to 70 C
   * - Bias current into ``ibias``
     - 150 nA, flowing for at least 50 us before ``en`` rises
   * - Level of the ``ibias`` pin
     - 0.74, 0.87 and 0.54 V at tt, slow_cold and fast_hot (0.51 V at the
       fast, hot, 1.08 V crossing), so the source needs 0.21 V of headroom
       at slow_cold
   * - ``leak_rate``, ``refractory``, ``trim_load``, ``trim_in``
     - stable from before ``en`` rises until the second rising clock edge
       after it; a change while ``en`` is high takes effect at the next
       enable
   * - ``en``
     - low while ``vdd`` ramps
   * - Strobe high time
     - at least 1.5 us
   * - Strobe low time
     - at least 2.5 us
   * - Strobe fall after the latest rise on either port
     - at least 1.5 us
   * - Weights
     - stable from 100 ns before the strobe rises until it falls
   * - Load on ``vmem``
     - 2 pF, the test pad; ``vmem`` must carry it and must never be left
       open
   * - Linear range of ``vmem``
     - 0.3 to 0.95 V (0.3 to 0.9 V at slow_cold)

The two strobe ports share the summing node, so a strobe that falls sooner
than 1.5 us after a rise on the other port takes part of that port's packet
with it. The linear range holds about 120 weight units of net inhibition
below the reset level. Inhibition beyond that drives ``vmem`` towards vss,
and the count to the next spike then no longer follows the weight units.

The phase margin of the reset loop is met only with the 2 pF pad on
``vmem``: with ``vmem`` open, the loop with every top plate on ``sum`` fails
the specification's 55 degrees at tt and fast_hot.
Nothing beyond the comparator input may load the integrator output ``out``
directly, because the op-amp alone keeps 55 degrees of phase margin with at
most 0.42 pF on ``out`` at tt and 0.26 pF at fast_hot (``make opamp_load``,
see the recorded runs).

Electrical characteristics
--------------------------

The corners are tt (typical process, 1.2 V, 27 C), slow_cold (ss, 1.08 V,
0 C, resistors and capacitors wcs) and fast_hot (ff, 1.32 V, 70 C, bcs). Every
figure of the table comes from transistors, with the integrator core as its
capacitance-only extraction and the bias, reset switch, comparator and
synapses as schematics (netlist "extracted core"), except the area, which is
taken from the drawn layout. Mismatch figures are the worst or the range of
20 fixed seeds at each corner.

The runs are named as follows.

.. list-table::
   :header-rows: 1
   :widths: 12 88

   * - Run
     - Command
   * - sim
     - ``signoff sim signoff/iguron.toml BENCH --corner tt,slow_cold,fast_hot``
       on this revision's circuits and benches, one run folder a bench;
       CI runs the same benches in ``signoff run signoff/iguron.toml``
   * - layout
     - lvs in ``signoff run signoff/integrator.toml``
   * - neuron
     - ``signoff sim signoff/iguron.toml neuron --corner tt``, the run of
       ``make plots``

.. list-table::
   :header-rows: 1
   :widths: 32 13 13 13 16 7 6

   * - Figure
     - tt
     - slow_cold
     - fast_hot
     - Specification
     - Run
     - Netlist
   * - Threshold error before trim, the offset at code 16, range of 20 seeds
     - -2.2 to 2.8 mV
     - -1.9 to 2.5 mV
     - -2.1 to 2.7 mV
     -
     - sim
     - extracted core
   * - Trim range, move of the reset level from code 1 to code 30, range of 20 seeds
     - 17.4 to 18.4 mV
     - 20.4 to 21.8 mV
     - 16.8 to 17.7 mV
     - covers the worst seed
     - sim
     - extracted core
   * - Codes from the calibrated code to the nearer end of the range, fewest of 20 seeds
     - 11
     - 12
     - 11
     - at least 1
     - sim
     - extracted core
   * - Largest trim step, referred to the op-amp input, worst of 20 seeds
     - 0.74 mV
     - 0.87 mV
     - 0.70 mV
     - at most 1.5 mV
     - sim
     - extracted core
   * - Threshold-swing error after trim, worst of 20 seeds
     - 0.45 mV
     - 0.59 mV
     - 0.37 mV
     - at most 2.5 mV (stretch 1 mV)
     - sim
     - extracted core
   * - Threshold-swing error after one calibration transient
     - 0.017 mV
     - 0.169 mV
     - 0.024 mV
     - at most 2.5 mV
     - sim
     - extracted core
   * - Offset left on the virtual ground after trim, range of 20 seeds
     - -2.3 to 1.5 mV
     - -1.7 to 1.2 mV
     - -2.3 to 1.4 mV
     -
     - sim
     - extracted core
   * - Calibration time from enable
     - 75.1 us
     - 75.1 us
     - 75.1 us
     - at most 150 us
     - sim
     - extracted core
   * - Net current into ``sum`` (leak), worst of three output levels
     - -1.24 pA
     - -0.54 pA
     - +1.07 pA
     - at most 2 pA (own row)
     - sim
     - extracted core
   * - Charge per spike against Cint times 0.25 V
     - 0.11 %
     - 0.52 %
     - 0.56 %
     - within 3 %
     - sim
     - extracted core
   * - Packets of weight 2 to 15 against w times the weight-1 packet, worst of both ports
     - 0.33 %
     - 0.36 %
     - 0.64 %
     - at most 1 % (own row)
     - sim
     - extracted core
   * - Weight-1 events per spike
     - 105
     - 105
     - 106
     -
     - sim
     - extracted core
   * - Dead time, from the trip to the end of the reset, range over 4 spikes
     - 11.3 to 19.4 us
     - 11.5 to 19.6 us
     - 11.0 to 19.2 us
     -
     - sim
     - extracted core
   * - Strobes lost in the dead time, neuron train
     - 4
     - 4
     - 4
     -
     - sim
     - extracted core
   * - Idle current, supply and bias input
     - 1.37 uA
     - not measured
     - not measured
     - at most 2.8 uA at tt (stretch 1.5 uA)
     - sim
     - extracted core
   * - Area of the integrator core, 118.7 um by 93.5 um
     - 11,098 um2
     -
     -
     -
     - layout
     - drawn layout
   * - Op-amp open-loop DC gain
     - 73.55 dB
     - 72.23 dB
     - 74.01 dB
     - at least 60 dB
     - sim
     - extracted core
   * - Loop phase margin in unity-gain reset, .ac
     - 72.8 deg
     - 78.9 deg
     - 65.2 deg
     - at least 55 deg
     - sim
     - extracted core
   * - Loop phase margin with every top plate of both ports on ``sum``
     - 63.4 deg
     - 67.4 deg
     - 57.9 deg
     - at least 55 deg (own row)
     - sim
     - extracted core
   * - Phase margin from the overshoot of a 10 mV step in reset (second-order relation)
     - 65.7 deg
     - 67.2 deg
     - 62.5 deg
     -
     - sim
     - extracted core
   * - Overshoot of that step
     - 4.20 %
     - 3.17 %
     - 6.69 %
     -
     - sim
     - extracted core
   * - Loop unity-gain frequency in reset
     - 876 kHz
     - 987 kHz
     - 764 kHz
     -
     - sim
     - extracted core
   * - PSRR at the output in reset, 1 kHz
     - 61.3 dB
     - 61.2 dB
     - 61.1 dB
     - at least 40 dB
     - sim
     - extracted core

The threshold error before trim is the offset of the op-amp less that of the
comparator at the middle code, as the reset level reads it. The trim range
spans about 9 mV either side of the middle code, so the worst seed keeps at
least 11 codes to spare. Current into ``sum`` is counted positive and lowers
the integrator output, so the leak at tt raises ``vmem`` by about 1.2 mV/ms
with no events. In the ``leak`` bench it is mostly the gate current of the
input pair, partly offset by the reset switch and the
synapses' top-plate switches. The idle current is specified at 1.2 V and
27 C only. The dead time follows from the controller, which samples ``fire``
at each falling clock edge and holds ``rst`` for the next full clock period
(refractory code 0, as in every bench of the table).

The phase margin from the overshoot is lower than that of the loop because
the reset loop is not a second-order system. The pad load behind the
``vmem`` resistor adds a slow pole-zero pair near 200 kHz.

Real-number model
-----------------

``rtl/neuron_model.sv`` is a SystemVerilog model of the column for system
simulation. It has the column's logic pins, returns the integrator output
as the real ``vmem``, and instantiates the controller's own RTL, so that the
calibration search, the spike reset and the dead time are those of the
circuit. Its parameters are read from a file named by the plusarg
``+parameters=FILE``, one name and value per line, and a missing or unknown
name stops the simulation. The ``model`` bench writes this file at each
corner from short runs of the real blocks.

.. list-table::
   :header-rows: 1
   :widths: 30 70

   * - Step
     - Model
   * - Accepted event of weight w
     - ``out`` rises by ``exc_w`` or falls by ``inh_w``, ``packet_delay``
       after the strobe's rise. Weights other than 1, 2, 4, 8 and 15 are the
       sum of their bits' packets less the per-event offset that the
       weight-15 packet shows.
   * - Between events
     - ``out`` falls at the rate ``leak``.
   * - Leak operation (``leak_rate`` 1 to 3)
     - In the low half of a clock period after a low ``fire`` sample, at
       the controller's rate, ``out`` becomes ``v_rest + leak_a (out -
       v_rest)``, where ``v_rest`` is the reset level plus ``leak_rest``.
       ``leak_a`` is Cint/(Cint + Cl) from the netlist and ``leak_rest``
       the charge that an operation leaves on ``sum`` over Cl.
   * - Refractory period and trim access
     - The controller's RTL holds ``rst`` for the refractory count and
       takes ``trim_in`` with ``trim_load``.
   * - Lower limit
     - ``out`` stays at ``floor``. Further inhibition shares charge between
       the selected units and the capacitance on ``sum``, which moves
       ``sum`` towards ``vth``, and later excitation pulls ``sum`` back to
       ``vreset`` before ``out`` rises again.
   * - Reset
     - While ``rst`` is high, ``out`` is the reset level of the trim code,
       ``reset_cal_N`` with ``cal`` high and ``reset_run_N`` with ``cal``
       low, and it moves by ``release_step`` when ``rst`` falls.
   * - Trip
     - With ``cal`` high the comparator trips at ``trip_cal``. In operation
       it trips at the reset level plus 0.25 V plus the threshold error,
       which is ``trip_run`` less the reset level and 0.25 V at the calibrated
       code.
   * - Comparator delay
     - ``fire`` rises after a delay that follows the overdrive, interpolated
       on log scales between the runs at 0.5, 2.5, 10 and 30 mV, and falls
       ``fall_delay`` after ``out`` drops below the trip.

The model's mean spike interval over a 20-spike train agrees with the
transistors to 0.00 % at tt and fast_hot, against the specification's 2 %
(``model`` bench, sim run, extracted core with the other blocks as
schematics). Every spike takes the same number of events on both, and the
fire times differ by at most 0.148 us (own rows ``model_packets`` and
``model_fire_time``). At slow_cold the column's train stops in ngspice with
"Timestep too small" at every truncation tolerance tried, so the three rows
are open there (design notes). Spikes are resolved at the falling clock
edge, so the figure reads zero wherever every spike falls in the same clock
period on both. For this comparison the model's leak is the drift of a
transient window of the column (out rising 2.72 V/s at tt), because
ngspice's transient of the column drifts 1 to 3 pA away from the dc
leakage that the parameter file carries (1.18 V/s at tt). With the leak at
code 1 (``model_leak`` bench at tt) the interval agrees to 0.00 %, the
packets are equal, the fire times differ by at most 0.014 us and the level
before each push by at most 1.02 mV. On the long inhibitory burst of the
records of runs (1005 units of inhibition, then weight-15 excitation) the
transistors and the model both fire after 435 excitatory units.

Leak, refractory period and trim access
---------------------------------------

**Leak.** The leak cell holds a capacitor Cl of one synapse unit (10 fF)
and four switches with their own phase gates: S3 and S4 reset both plates
to ``vreset`` while ``leak`` is low, and while it is high S1 joins the top
plate to ``sum`` and S2 the bottom plate to ``out``. S1 closes before S2 and
opens before it, and S1 and S3 are equal NMOS devices, so that S3 opening
takes back the charge that S1 leaves. Each operation moves ``out`` towards
its resting level by Cl/(Cint + Cl): ``out = v_rest + a (out - v_rest)``.
``leak_rate`` 1, 2 and 3 run one operation every 1, 2 and 4 clock periods,
in the low half of a period after a low ``fire`` sample, and none while
``rst`` or ``cal`` is high. The figures are from ``signoff sim
signoff/iguron.toml leak_op --corner tt,slow_cold,fast_hot``: the leaf as a
schematic with ``sum`` and ``out`` held by sources, and the dc point of the
column on the extracted core for the current I out of ``sum``. The resting
level is q/Cl + I T (Cint + Cl)/(Cint Cl) from the reset level, with q the
charge that an operation leaves on ``sum`` and T the operation period; code
2 is interpolated from codes 1 and 3, as the level is linear in T.

.. list-table::
   :header-rows: 1
   :widths: 40 15 15 15 15

   * - Figure
     - tt
     - slow_cold
     - fast_hot
     - Limit
   * - a per operation
     - 0.99056
     - 0.99052
     - 0.99060
     -
   * - Time constant at code 1, 2 and 3
     - 1.06, 2.12, 4.24 ms
     - 1.06, 2.11, 4.22 ms
     - 1.06, 2.13, 4.26 ms
     -
   * - Charge per operation against Cl (out - sum), error
     - 0.062 %
     - 0.002 %
     - 0.248 %
     - at most 10 % (own row)
   * - Charge left on ``sum`` per operation, q
     - -0.0011 fC
     - 0.0000 fC
     - 0.0045 fC
     -
   * - Net current into ``sum``, I
     - -1.24 pA
     - -0.54 pA
     - +1.06 pA
     - at most 2 pA (own row)
   * - Resting level from the reset level, code 1
     - +1.35 mV
     - +0.49 mV
     - -1.67 mV
     - at most 5 mV, magnitude (own row)
   * - Resting level, code 2
     - +2.58 mV
     - +0.98 mV
     - -2.84 mV
     -
   * - Resting level, code 3
     - +5.06 mV
     - +1.96 mV
     - -5.17 mV
     - at most 25 mV, magnitude (own row)

A positive level lies above ``vreset``, towards the threshold. With
``leak_rate`` 0 the cell is held in its reset phase and ``out`` drifts with
I alone (about 1.2 mV/ms upward at tt). At the fast, hot, 1.08 V crossing
I is -3.36 pA (records of runs), which puts the resting level at code 3
about 14 mV above ``vreset``.

**Refractory period.** ``refractory`` 0, 1, 2 and 3 holds ``rst`` for 1,
2, 4 and 8 clock periods after a trip, counted between falling edges from
the one that sampled ``fire``. ``spike`` is high for the first period.
Strobes from the trip until ``rst`` falls are not accepted: 10 to 20 us at
code 0, and 10 us more for each further period.

**Trim access.** With ``trim_load`` high at enable the search is skipped,
the trim DAC takes ``trim_in``, ``done`` rises at the third rising edge
after ``en`` (20 to 30 us) and ``rst`` falls one clock later. ``trim_code``
shows the code in use, searched or loaded, while ``done`` is high.

**Configuration.** ``leak_rate``, ``refractory``, ``trim_load`` and
``trim_in`` are taken at the first two rising edges after ``en`` rises and
held until ``en`` falls; they must be stable from before ``en`` rises until
the second rising edge after it.

Bias, comparator and calibration time
-------------------------------------

The bias takes 150 nA into one unit diode (10u/2u) whose drain is held at
the level of the op-amp's tail node by four cascode devices with their
gates on ``vreset``, so the tails copy it at the mirror's ratio at every
corner. The op-amp's tail is two units (300 nA) and the comparator's one
(150 nA). Figures from ``signoff sim signoff/iguron.toml tail bias_start
slow_crossing --corner tt,slow_cold,fast_hot``, schematics of the bias and
the comparator with the extracted core:

.. list-table::
   :header-rows: 1
   :widths: 40 15 15 15 15

   * - Figure
     - tt
     - slow_cold
     - fast_hot
     - Limit
   * - Op-amp tail current
     - 301.4 nA
     - 299.4 nA
     - 303.9 nA
     -
   * - Comparator tail current
     - 158.4 nA
     - 156.7 nA
     - 160.0 nA
     -
   * - Tail current against its ratio times ``ibias``, worst of the two
     - 5.24 % (comparator)
     - 4.33 % (comparator)
     - 6.10 % (comparator)
     - at most 15 % (own row)
   * - Level of the ``ibias`` pin
     - 0.739 V
     - 0.868 V
     - 0.537 V
     -
   * - Settling of ``nb`` after ``ibias`` is let in, and phase margin from
       the overshoot of a 10 % step
     - 17.2 us, 65.6 deg
     - 17.6 us, 68.8 deg
     - 17.1 us, 67.7 deg
     - 50 us, 55 deg (own rows)
   * - Comparator hysteresis, input-referred, at 5 mV/ms
     - 0.123 mV
     - 0.160 mV
     - 0.089 mV
     -
   * - Rising edges of ``fire`` for one slow crossing and back
     - 1
     - 1
     - 1
     - exactly 1 (own row)

The comparator's output inverter is a Schmitt stage with 0.15u/4u feedback
devices. Its hysteresis is well below the trim step (0.69 mV), so the
search does not see it, and it keeps ``fire`` from chattering while ``out``
drifts slowly through the threshold.

Calibration ends at the eighth rising clock edge after ``en`` rises, 70 to
80 us later (75.1 us in the ``calibrate`` bench at tt). A search that ends
at code 0 or 31 is repeated, and calibration then ends at the thirteenth
edge, 120 to 130 us after ``en`` (129.999 us in the ``logic`` bench with
``fire`` held at a range end, own row ``calibration_time_repeat``). With
``trim_load`` it ends 20 to 30 us after ``en``.

Controller
----------

The controller is the synthesisable ``rtl/controller.sv``. It went through
the PDK's stock OpenROAD flow (``flow/``) with a 10 us clock whose both
edges are used, at the Liberty corners slow (1.08 V, 125 C) and fast
(1.32 V, -40 C) with a 5 % derate. Its figures are from ``signoff sim
signoff/iguron.toml flow`` and ``logic`` on this revision.

.. list-table::
   :header-rows: 1
   :widths: 60 25 15

   * - Figure
     - Value
     - Specification
   * - Cells (registers), cell area
     - 228 (38), 3620 um2
     -
   * - Routing DRC, antenna and unrouted nets
     - 0, 0, 0
     - none
   * - Worst setup slack, slow and fast
     - 1998.8 ns, 1999.5 ns
     - at least 0
   * - Worst hold slack, slow and fast
     - 0.299 ns, 0.126 ns
     - at least 0
   * - Failed checks of the controller testbench
     - 0 of 1200
     - none
   * - Output bits unknown after reset in Icarus
     - 0 of 32
     - none

Op-amp characterization
-----------------------

The op-amp of the drawn core was characterized after the procedures of
Characterization of a Two-Stage Opamp (EE 415/515, University of Idaho). Each
measurement is a testbench of its own, ``benches/opamp_*.cir``, which
instantiates the ``integrator`` core at code 16 (10000) with ``cal`` low, so
that the half unit steers into ``lb`` as in operation. The core is biased from
the ``bias`` cell with 150 nA into ``ibias`` from a source with 1 GOhm in
parallel, every input is driven through 1 kOhm, and ``out`` carries its
loads in the column, the comparator input with its output buffer and the
``vmem`` resistor with 2 pF beyond it. ``sum`` is joined to ``inn``, so that
Cint lies between the inverting input and ``out``. In the followers this
shorts Cint. In the common-mode and output-resistance testbenches ``sum`` sits
on ``out`` instead, because on ``inn`` Cint would carry the test source into
``out``.

Every figure below is from ``make characterize`` on this revision (bias
input 150 nA), which runs
``signoff sim signoff/iguron.toml BENCH --corner tt -j 2`` on every testbench,
at tt, on the extracted core (capacitance only) with the bias and comparator
as schematics and without mismatch.

.. list-table::
   :header-rows: 1
   :widths: 24 20 36 8 12

   * - Figure
     - Value
     - Conditions
     - Reference section
     - Testbench
   * - Input offset voltage, systematic
     - 0.43 to 0.49 mV (mean 0.45 mV)
     - follower, Vout - Vref at Vref of 0.6, 0.65, 0.7, 0.75, 0.8 and
       0.85 V
     - 2.1
     - opamp_offset
   * - Input common-mode range
     - 0.116 to 1.043 V
     - follower, input swept from 0 to vdd, error within 1 mV of its value
       at 0.6 V
     - 2.2
     - opamp_cmr
   * - Output swing
     - 0.109 to 1.089 V
     - inverting gain of 10 from rppd units of about 1 MOhm, Vref 0.6 V,
       gain within 1 % of its value at Vref (9.94)
     - 2.3
     - opamp_swing
   * - Open-loop differential gain, DC (1 Hz)
     - 73.55 dB
     - dc servo through a 1 TH inductor, Cint from ``out`` to ac ground
     - 3.1
     - opamp_openloop
   * - Open-loop gain at 1 kHz
     - 61.33 dB
     - same
     - 3.1
     - opamp_openloop
   * - Unity-gain frequency
     - 754 kHz
     - same
     - 3.1
     - opamp_openloop
   * - Open-loop phase at the unity-gain frequency
     - -124.8 deg
     - same
     - 3.1
     - opamp_openloop
   * - CMRR at 10 Hz
     - 69.9 dB
     - follower with one ac source on both inputs
     - 3.2
     - opamp_cmrr
   * - CMRR at 1 kHz
     - 69.9 dB
     - same
     - 3.2
     - opamp_cmrr
   * - PSRR from vdd at 10 Hz
     - 78.7 dB
     - follower, ac source in series with the supply
     - 3.3
     - opamp_psrr
   * - PSRR from vdd at 1 kHz
     - 61.2 dB
     - same
     - 3.3
     - opamp_psrr
   * - Output resistance, closed loop at 10 Hz
     - 2.43 kOhm
     - follower, test current into ``out``
     - 3.4
     - opamp_rout
   * - Output resistance, open loop at 10 Hz
     - 11.6 MOhm
     - closed-loop value times (1 + A), A by voltage injection in the
       feedback
     - 3.4
     - opamp_rout
   * - Output resistance, open loop at 1 kHz
     - 2.89 MOhm
     - same, above the open-loop pole near 250 Hz, where Cc lowers the
       output resistance
     - 3.4
     - opamp_rout
   * - Slew rate, rising
     - 0.70 V/us
     - follower, step from 0.35 to 0.95 V with 5 ns edges, 20 % to 80 %
     - 4.1
     - opamp_slew
   * - Slew rate, falling
     - 0.155 V/us
     - same, step from 0.95 to 0.35 V
     - 4.1
     - opamp_slew
   * - Overshoot of a small step
     - 2.92 %
     - follower, 10 mV step at 0.6 V with a 10 ns edge
     - 4.2
     - opamp_step
   * - Phase margin from the overshoot
     - 67.5 deg
     - second-order relation, Eq. 4.1 and 4.2
     - 4.2
     - opamp_step
   * - Input-referred noise density at 1 kHz
     - 271 nV/rtHz
     - follower, .noise
     -
     - opamp_noise
   * - Input-referred noise density at 10 kHz
     - 143 nV/rtHz
     - same
     -
     - opamp_noise
   * - Integrated output noise, 1 Hz to 10 MHz
     - 252 uV rms
     - same
     -
     - opamp_noise

The systematic offset includes the half unit, which moves the reset level by
about 0.29 mV when ``cal`` falls. It rises by 0.05 mV from 0.6 to 0.85 V of
Vref. The calibration removes it with the random offset, so it appears in no
figure of the column beyond the trim codes that it uses.

The common-mode range is a dc figure and says nothing of the op-amp's speed
near its ends. A sweep of the same testbench that also printed the tail node
of the input pair (not kept) found the tail at 0.39 V with the input at
0.6 V, at 0.1 V with the input at about 0.26 V and at about 10 mV at the
lower end of the range, where the tail device is far out of saturation. The
column uses the input at 0.6 V only.

The reference document takes CMRR as the ratio of the differential and the
common-mode gain, measured through a resistor network around the amplifier.
The testbench moves both inputs of a follower by the same ac source, so that
the output carries the common-mode gain over one plus the open-loop gain,
which is 1/CMRR. The ratio is the same at 10 Hz and at 1 kHz, since the
common-mode gain, like the differential gain, passes through the second
stage and its dominant pole.

The phase margin from the overshoot of the follower (67.5 degrees) lies
beside that of the column in reset, 72.8 degrees from the loop's .ac and
65.7 degrees from its own step. The open-loop phase at the unity-gain
frequency (-124.8 degrees) is that of the op-amp with Cint as a 1 pF load on
``out``, a load that the op-amp never drives in unity gain.

The falling slew rate is about a fifth of the rising one. The falling edge
is set by the second-stage sink of about 420 nA, which must also discharge
the 2 pF test pad through the ``vmem`` resistor (a time constant of about
0.74 us). The rising edge is driven by the second-stage PMOS, whose current
is not limited by the bias.

Noise
~~~~~

ngspice has no periodic noise analysis and its devices are silent in
transient. No transient figure of this datasheet therefore contains noise,
and the noise of the clocked column is an estimate from .noise of the
follower. While the column integrates, the virtual ground carries the
op-amp's input noise and the comparator trips against the output that
follows it, so the follower's integrated output noise (252 uV rms from 1 Hz
to 10 MHz) estimates the op-amp's share of the random error of each trip.
The comparator's noise and the noise that the reset switch leaves on Cint
as it opens are not included. The estimate is not part of the threshold
error in the tables above.

The kit's rppd resistors make thermal noise. In the same testbench a divider
of two Rz segments (29.5 kOhm each) gives 1.0002 times the noise density of
a divider of plain resistors of the same value at 100 kHz.

Plots
-----

``make plots`` reruns the runs that the plots need at tt and redraws them.
The scripts in ``plots/`` read the run folders and write the gnuplot input,
and gnuplot draws each picture. The four plots below were drawn on the
revision before the leak cell and the bias at 150 nA and were not redrawn
in this one, so their figures differ from the tables above (the calibration
ends near 145 us, not 155 us, and the loop's unity-gain frequency is
876 kHz at tt).

.. figure:: neuron_train.png

   The neuron train at tt: ``vmem`` behind its resistor, with the calibration
   until about 155 us, the four bursts that fire and the closing burst that
   does not, and the spikes and strobes below (``neuron`` run).

.. figure:: loop_gain.png

   Gain and phase of the reset loop at tt, from the Tian probe between
   ``sum`` and ``inn`` (``loop`` bench, ``signoff sim signoff/iguron.toml
   loop --corner tt``).

.. figure:: threshold_error.png

   Threshold-swing error after calibration for each of the 20 mismatch seeds
   at tt, against the specification's 2.5 mV and the 1 mV stretch row (the
   tt seeds of the CI run, drawn by ``plots/threshold.tcl`` from its table
   of values).

.. figure:: opamp_gain.png

   Open-loop gain and phase of the op-amp at tt (``opamp_openloop``
   testbench of ``make characterize``).
