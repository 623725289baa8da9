Design review
=============

The plan of the column was reviewed before any circuit was drawn, against
the specification and its locked limits, in three independent readings
(ordinary operation, limits and mode changes, budgets). Each reading worked
concrete cases through the plan by hand from the kit's model files, and
nothing was simulated. The plan was changed for every finding below, and no
limit was eased. A second reading of the plan, also without simulation, added
the last two cases, which were then simulated on the first cut of the column.
Every case names the test or run that covers it, or says plainly that it has
none yet. Open items are the rows of ``signoff/pending``.

Findings of the first reading
-----------------------------

.. list-table::
   :header-rows: 1
   :widths: 4 36 9 30 21

   * - No.
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - 1
     - All 15 unit capacitors of a synapse met ``sum`` at every event. With the
       calibrated ``sum`` about 0.5 mV from ``vreset`` at tt, a weight-1 packet
       came out 3.2 % short, a spike took 104 events, and the charge per spike
       was 4 % off against a 3 % limit.
     - serious
     - Only the selected bits' top plates move to ``sum``. The remaining term,
       w Cu Vo, is budgeted as a gain error of 0.4 % per mV.
     - ``charge`` bench at every corner, and the recorded run with the
       calibrated code forced one code lower (``make forced_code``), which
       moves the charge to the trip by 0.26 % at tt.
   * - 2
     - At fast_hot the step from code 15 to 16 spreads by the square root of 31
       times the unit's spread. Units of 5 to 10 um2 put the worst of 20 seeds
       above 1.5 mV with a probability of 54 to 96 %, and that step is the
       quantisation term of the threshold error.
     - serious
     - Trim units of at least 32 um2 of gate area, L of at least 2 um in the
       bias tree, nominal step at most 1.1 mV at fast_hot, threshold budget
       taken with the largest step (1.4 mV).
     - ``threshold`` bench, 20 seeds at every corner (``trim_step``,
       ``trim_range``, ``threshold_error``), which prints the code of the
       largest step.
   * - 3
     - At 4 us spacing with weights 3 to 9, two to six strobes fall between the
       trip and the end of the reset. A random train worth 4.5 thresholds fired
       three times in 22 % of trials, and a weight-1 train at 3 us spacing read
       3 to 8 % high.
     - serious
     - The firing train is four bursts worth 1.2 thresholds and one worth 0.6,
       with 40 us gaps. The charge per spike counts the packets accepted before
       the trip. The dead time is stated and the model must reproduce it.
     - ``neuron`` bench at every corner and ``charge`` bench, both printing the
       strobes lost in dead time.
   * - 4
     - Bypassing Rz leaves about 58 degrees of phase margin against the
       55 degree limit, so a planted fault of that kind could pass and the
       fault check would fail.
     - serious
     - The planted circuit fault is Cc made ten times too small, which moves
       the phase margin by at least 15 degrees at every corner. It is checked
       before it is listed.
     - Planted fault ``compensation_small``, which fails ``phase_margin`` on
       the ``loop`` bench at every corner in ``signoff run``.
   * - 5
     - A seed with 5.5 mV of comparator offset makes excitatory packets 2 %
       small and inhibitory ones 2 % large, so a weight-1 train needs 104 events
       and balanced traffic drifts.
     - moderate
     - Comparator input devices of at least 20 um2 (spread at most 1.5 mV), and
       the Vo term in the charge budget. The model carries Vo.
     - ``threshold`` bench prints Vo for every seed. The charge, neuron and
       balanced-traffic runs at four mismatch seeds at tt (``make
       worst_seed``) are recorded: Vo from -1.6 to +1.2 mV, charge per spike
       within 1.1 %, and balanced weight-8 pairs drifting by up to 1.7 % of a
       packet a pair.
   * - 6
     - A 1 pF pad load on ``vmem`` at fast_hot brings the reset-loop phase
       margin to 53 degrees.
     - moderate
     - ``vmem`` leaves through a series rppd of at least 300 kOhm.
     - ``loop`` bench at every corner with 2 pF on ``vmem``.
   * - 7
     - With 3 us between strobes and a 4 us decision at 0.5 mV overdrive, one
       more packet is accepted after the crossing, adding 1 % to the charge per
       spike.
     - moderate
     - Decision within 3 us at 0.5 mV overdrive at slow_cold, strobes low for
       at least 2.5 us, and a late-packet term in the charge budget.
     - ``charge`` bench at slow_cold at the 4 us minimum period.
   * - 8
     - With ``en`` rising together with ``vdd`` the controller is never reset
       and its outputs stay unknown in d_cosim. With ``en`` 60 us before
       ``ibias`` the search decides on an unbiased comparator and ends at a
       range end with up to 15 mV of error.
     - moderate
     - ``en`` stays low while ``vdd`` ramps and until ``ibias`` has flowed for
       50 us. A search that ends at code 0 or 31 runs once more.
     - Recorded runs ``power_up_supply`` and ``power_up_bias`` (``make
       power_up``, records of runs). ``en`` rising with ``vdd`` calibrated
       normally at tt, and ``ibias`` 60 us late ended at code 7 with 4.7 mV
       of error, the failure that the port condition prevents. The ``logic``
       bench holds ``fire`` high and low through a whole calibration and
       checks the repeated search and the final code.
   * - 9
     - A 0.25 V ramp over 0.2 ms with a comparator time constant of 5.8 us
       trips 1.7 mV late, so the calibration transient reads 3.7 mV against
       2.5 mV.
     - moderate
     - Weight-1 events to within 5 mV of the trip, then a ramp of at most
       20 V/s, with 0.1 mV of lag budgeted.
     - ``calibrate`` bench, and the recorded run at 20 and 5 V/s (``make
       ramp_rates``), which agree within 0.012 mV at tt.
   * - 10
     - The kit's capacitor corners scale the area term and not the edge term,
       so one Cint plate against 2.5 um units moves their ratio by -0.33 % at
       wcs and +0.40 % at bcs.
     - moderate
     - Cint is built from 100 cells equal to the synapse unit.
     - ``charge`` bench at slow_cold and fast_hot.

The first reading found these sound: the idle current (1.07 uA with no static
path), the DC gain with the trim DAC's long sinks on ``lb``, the phase margin
with Rz and the internal loads (78 to 95 degrees), the PSRR at 1 kHz (about
60 dB), the calibration time (at most 11 clocks), the search polarity, the
loop-break point between ``sum`` and ``inn``, the synapse phase order at both
strobe edges, the weight-15 overshoot within the linear range, ``en`` falling
during calibration or reset, strobes during calibration or reset, and
simultaneous events on both ports.

Cases of the second reading
---------------------------

.. list-table::
   :header-rows: 1
   :widths: 4 36 9 30 21

   * - No.
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - 11
     - The ports set no timing between each other. An inhibitory weight-15
       strobe still holding 150 fF on ``sum`` falls 50 ns after an excitatory
       weight-1 strobe rises. The new packet has moved ``sum`` by about 4.5 mV
       before the op-amp answers, and the leaving top plates carry about a
       fifth of it away. With sources of fixed phase this repeats at every
       event.
     - serious
     - A strobe must fall no earlier than 1.5 us after the latest rise on
       either port, which the port table of the README states. The
       ``overlap`` bench showed the case at tt: the weight-1 packet came out
       20.8 % short at 50 ns and 0.54 % off at 1.5 us.
     - ``overlap`` bench, row ``overlap_packet`` (at most 1 %) at every
       corner. The 50 ns case is printed by the same run.
   * - 12
     - A long inhibitory burst drives ``vmem`` below its linear range and then
       to ``vss``. ``sum`` then leaves ``vreset``, inhibitory packets shrink and
       later excitatory ones grow, so the units needed to fire are neither the
       linear count nor the count of a clamp at 0.3 V.
     - moderate
     - The lower limit of ``vmem`` (0.3 V) and the behaviour beyond it are
       stated in the README. At tt the ``floor`` bench shows full weight-15
       steps down to 0.037 V, and the ``inhibit`` run fired after 420
       excitatory units that followed 1005 units of inhibition, as the case
       predicted. The model holds ``out`` at the floor that its own block
       run measures, and beyond it lets the selected units share charge with
       the capacitance on ``sum``, so that inhibition drives ``sum`` towards
       ``vth`` and excitation pulls it back first.
     - ``floor`` bench, row ``vmem_floor`` (at most 0.3 V) at every corner;
       ``inhibit`` run and its repeat on the model (``make inhibit``, ``make
       inhibit_model``) in the records of runs. On the present column the
       transistors fire after 450 excitatory units and the model after 435.

Review of the changes after the first cut
-----------------------------------------

After the first cut the plan was changed for the current into ``sum``, the
centring of the trim DAC, the order of ``cal`` and ``rst``, the layout of the
core, the model and the run time. One reader who had no part in these
changes read them against the specification, the whole plan and the first
cut's files, and worked the cases below by hand and with operating points of
single transistors. The plan was changed for each of them, and no limit was
eased.

.. list-table::
   :header-rows: 1
   :widths: 4 36 9 30 21

   * - No.
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - 13
     - A reset switch of two gates in series (a T-switch) still leaves
       0.42 pA into ``sum`` at tt and 5.7 pA at fast_hot from its inner gate,
       about what the single switch gives. The current is gate-overlap
       tunnelling and the drain-to-well junction of the switch's PMOS, with
       5.3 pA drawn by the input pair's gates and 3.0 pA added by the
       synapses' top-plate switches at fast_hot. The net +3.4 pA is 0.55 % of
       a 400 us window, against 0.3 % in the charge budget.
     - serious
     - No T-switch. The net current is measured per corner and per device
       and held to 2 pA by the sizes of the devices on the node. The reset
       switch is now W 0.8 um and 1.0 um (from 2 and 2.5 um), which brought
       fast_hot from +3.57 pA to +0.02 pA on the schematic. On the extracted
       core the net current is -1.01, -0.42 and -0.43 pA at tt, slow_cold
       and fast_hot.
     - ``leak`` bench at every corner, own row ``sum_leak`` (at most 2 pA).
       At fast_hot with 1.08 V, a crossing outside the sign-off corners, the
       input pair draws more and the net current reads -4.9 pA (open item
       ``crossings``).
   * - 14
     - Spikes are resolved at the falling clock edge. With strobes every 4 us
       and a 10 us clock, a latency difference of 0.5 us between model and
       transistors moves about one spike in four by a whole period, about
       0.9 % of the mean interval, so three net slips fail the 2 % agreement,
       and where none happens the figure reads 0.00 % whatever the gains.
     - serious
     - The model's train is locked to the clock (strobes 5 us apart, each
       0.5 us after a clock edge), the model's comparator delay follows the
       overdrive, and the bench prints packets per spike and fire times.
     - ``model`` bench at tt, slow_cold and fast_hot (row
       ``model_agreement``): 0.00 % at each, with the same events accepted
       per spike on both and fire times within 0.22 us.
   * - 15
     - The run-time budgets did not close. Twenty spikes need about 2100 net
       weight units, 290 to 420 strobes with weights 6 to 15, which is 39 to
       57 CPU-minutes at the first cut's 8 CPU-seconds an event, beside a
       threshold bench at 40 s a seed.
     - serious
     - The cost of an event was cut at its cause (see the design notes on the
       cost of a simulated event): 9.8 CPU-s on the ``event_cost`` bench at
       tt before, 3.2 to 3.7 CPU-s on the schematic after, and 3.9 CPU-s on
       the column with the extracted core. The charge bench counts one window
       and took about 6 minutes a corner in CI. The threshold bench takes
       the codes as dc operating points started from nodesets, about 38
       seconds a seed in CI against 50 before. The model bench runs about
       295 strobes on the column and took 21 to 24 minutes a corner. The
       whole CI run took 33 to 37 minutes and about 161 to 174 CPU-minutes on
       8 cores.
     - ``event_cost`` bench (``make cost``), the CPU figures of each bench
       and the CI wall time.
   * - 16
     - The TopMetal1 straps that join the top plates of Cint cross the bottom
       plates' Metal5 and add capacitance between ``sum`` and ``out``, 10 to
       25 fF. Counted against 100 units, fast_hot would go from 103 to 104
       or 105 packets and fail.
     - serious
     - The charge row is referred to each corner's Cint as summed from the
       simulated netlist, which the bench prints. The drawn core adds
       48.9 fF (1049.5 fF at tt), and the charge per spike on the extracted
       core is 0.11, 0.52 and 0.39 % at tt, slow_cold and fast_hot.
     - ``charge`` bench on the extracted core at every corner.
   * - 17
     - Moving a half unit at the end of calibration shifts every seed by half
       the nominal step, so the worst error is the local step less that half
       step, 0.93 mV with a 1.4 mV step, plus up to 0.5 mV of common-mode
       shift, which misses the 1 mV stretch row.
     - moderate
     - The trim DAC has a half unit steered by ``cal`` and units a third
       smaller (W 1.5 um, L 12 um, three in series). On the extracted core
       the largest step of 20 seeds is 0.69, 0.81 and 0.69 mV and the worst
       threshold error 0.31, 0.45 and 0.30 mV at tt, slow_cold and fast_hot,
       with at least 9 codes to spare.
     - ``threshold`` bench, 20 seeds at every corner (rows
       ``threshold_error``, ``trim_step``, ``trim_range`` and the stretch
       row).
   * - 18
     - ``cal`` and ``rst`` fell on the same clock edge, so no settled reset
       with ``cal`` low existed before the first window, and a bench read in
       one state kept either the one-sided error or a shift of every decision.
     - moderate
     - ``cal`` falls with ``done`` and ``rst`` one clock later. The threshold
       bench reads the decisions with ``cal`` high and the final reset level
       with ``cal`` low at the searched code, and prints the shift between
       them (about 0.29 mV at tt).
     - ``threshold`` and ``calibrate`` benches.
   * - 19
     - A synapse-weight row taken from the model bench would make the planted
       weight fault rerun 20 to 60 CPU-minutes at three corners.
     - moderate
     - The synapse-weight row gets a short deck of its own.
     - ``packet`` bench, own row ``synapse_weights`` (every weight's packet
       within 1 % of w times the weight-1 packet) at every corner, and the
       planted fault ``weight8_seven_units`` (the weight-8 bit from seven
       units), which reads 12.9 % at tt against that row. The packet bench
       takes under a minute a corner.
   * - 20
     - The model lacked the DAC's transfer. A trip written from ``vreset``
       rather than from the reset level puts the swing off by Vo, 0.4 % per
       mV, and the logic bench needs calibrations at known offsets.
     - moderate
     - The model's reset level follows the code, and its trip is the reset
       level plus 0.25 V plus the threshold error.
     - ``model`` bench (the reset level of every code with ``cal`` high and
       low, from its own block runs) and the ``logic`` bench, whose
       calibrations at known offsets, both range ends, the repeated search and
       ``fire`` held high or low end at the codes that the search rule gives.
       The planted fault ``search_inverted`` fails that bench.
   * - 21
     - A cross-coupled quad needs four devices a side against the first cut's
       two, and swapping gate and drain together only relabels the devices,
       which LVS passes.
     - minor
     - The input pair and the mirror load are four devices a side (W 2 um
       and W 1 um). The planted layout fault crosses the gates of the input
       quad's upper row only.
     - LVS in ``signoff/integrator.toml`` and its planted fault
       ``layout_crossed_gates``.

The same reading also corrected Rz, which is about 268 kOhm as built.

Review of the built changes
---------------------------

The changes of this round that the plan does not spell out (the synapse's
per-bit plate sequence and its latch, the controller boundary of one kit
inverter with a 100 ns output delay of d_cosim, the smaller reset switch,
the trim DAC's half unit, the drawn core's deviations from the floorplan and
ngspice's truncation tolerance of 7 in the column benches) were read by one
reviewer who had no part in them, with the specification and the plan. The
reviewer worked the cases by hand and in short runs at one corner on the
extracted core.

.. list-table::
   :header-rows: 1
   :widths: 4 36 9 30 21

   * - No.
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - 22
     - At fast_hot with the truncation tolerance of 7, a synapse latch can
       flip within one time step while ``hold`` is still high. A weight-15
       strobe during which ``accept`` rises, or whose four weights go from 0
       to 15 at its fall, then delivers a packet of about 22 mV where none is
       due, and a strobe still high when the calibration reset ends gives an
       18.8 mV step at its fall. At a tolerance of 1 no packet appears, and tt
       and slow_cold are clean, so the fault lies in the simulation of the
       latch and not in the circuit.
     - moderate
     - Not fixed in that round. Fixed in the next by a non-overlapping
       latch with a keeper (case 37).
     - ``latch_race`` bench at every corner (case 37).
   * - 23
     - An accepted strobe may still be high when ``rst`` rises, and its
       selected top plates then sit on ``sum`` and load ``out`` through the
       reset switch. With every bit of both ports held the reset loop's phase
       margin falls to 62.1 degrees at tt and 60.3 at fast_hot (59.1 at the
       fast_hot crossing with 1.08 V), above the specification's 55 degrees
       and below the plan's 65 degree target. The ``loop`` bench measures
       with the synapses at rest only.
     - moderate
     - A bench of the loop with both ports' weight-15 strobes held, and an
       own row at 55 degrees. The margin itself is not raised yet.
     - ``loop_strobe`` bench, own row ``phase_margin_strobe``, at every
       corner since case 41.
   * - 24
     - When ``accept`` falls during a strobe at fast_hot, the weight-15
       packet reads 0.15 % larger than at a truncation tolerance of 1.
     - minor
     - As for case 22.
     - ``latch_race`` bench at every corner (case 37).

The reviewer found sound: the plate order at both strobe edges and the
unselected bits (by hand from the netlist), ``accept`` changing around the
strobe's rise (all or nothing), weights changing 100 ns before the rise, the
two ports 1.5 us apart (0.15 % at fast_hot, 0.45 % at slow_cold), the 100 ns
output delay against the search's settling, the dead time and the model's
train, the inversions at the controller boundary, the reset switch's
on-resistance (at most 94 kOhm at slow_cold, a settling time constant of
about 0.1 us), the half unit's settling between ``cal`` and ``rst``, the bias
start-up at slow_cold, the trim DAC's symmetry in one axis against a linear
gradient, and the effect of the truncation tolerance on the packet (at most
0.07 % at tt). Not reached: the long column benches with mismatch at
slow_cold and fast_hot, the half unit's settling by simulation, time
reversal in d_cosim at the other corners, DRC and LVS, and quadratic
gradients on the trim DAC.

Review of the model, the controller's benches and the flow
----------------------------------------------------------

The real-number model, the ``model`` bench, the controller's testbench and
reset test, the flow, the synapse-weight row with its planted faults and the
threshold bench by dc operating points were read by one reviewer who had no
part in them, with the specification and the plan. The reviewer worked the
cases in Icarus (the model on the committed train with parameters set from
the tt figures, and altered copies of the controller's RTL), with OpenSTA on
the flow's final netlist, and with one run of the ``packet`` bench at tt.

.. list-table::
   :header-rows: 1
   :widths: 4 36 9 30 21

   * - No.
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - 25
     - The interval agreement passes badly wrong models. Only the clock
       period of the 20th spike counts, in steps of 0.72 %, and every reset
       lines the train up again. On the committed train a model without
       inhibition read 1.44 % with 13 of 20 spikes taking other packet
       counts, excitatory gains 5 % high read 0.72 %, and a trip 12.5 mV low
       read 0.72 %.
     - serious
     - Two own rows on the same run: no spike may take a different number
       of accepted events on the model (``model.packet_differences``, at
       most 0), and the fire times may differ by at most 1 us
       (``model.fire_time_difference_us``). ``interval_error_pct`` stays the
       specification's row.
     - ``model`` bench at every corner, rows ``model_packets`` and
       ``model_fire_time``.
   * - 26
     - The model fixed its comparator delay when a crossing was first seen.
       With the leak raising ``out`` across the trip by 0.1 uV the delay was
       about 27 us, and a weight-15 packet 7 us later fired 24 us after it,
       two clock periods late.
     - moderate
     - A pending rise is brought forward when the overdrive grows.
     - ``model`` bench (fire times), and one run of the case in Icarus by
       hand (``out`` set 1 uV below the trip, a leak of -2 V/s, a weight-15
       packet 10 us later): ``fire`` rose 0.65 us after that strobe, the
       packet delay and the 30 mV delay, where the earlier model had not
       fired 20 us after it.
   * - 27
     - The model's ``leak`` was the drift of a transient window, which
       carries ngspice's rounding of the cap_cmim plate currents: ``out``
       rose 2.45 V/s at tt and fell 1.22 V/s at slow_cold, where the dc
       currents of the ``leak`` bench over Cint give a rise of 0.96 and
       0.37 V/s.
     - moderate
     - The bench runs the ``leak`` bench's deck and script in its own run
       folder and writes the mean dc current over Cint of the netlist as the
       model's ``leak``. A first run of the train with that leak moved four
       spikes by one event at slow_cold (fire times up to 13.6 us apart),
       because the transistors' transient drifts 1.6 V/s away from its dc
       leakage there and puts ``out`` about 0.1 mV lower over a spike
       interval. The model of the train therefore takes the drift of a
       transient window (``parameters_train.txt``), and the model's own
       parameter file keeps the dc figure.
     - ``model`` bench, which prints ``leak`` (dc), ``leak_pa`` and
       ``transient_leak``.
   * - 28
     - The model's ``floor`` was the end of the linear steps (0.028 V at tt),
       about 12 weight units above where ``out`` rests, so the model fired
       one event early after the long inhibitory burst (435 units against
       450).
     - minor
     - ``floor`` is the level where ``out`` rests after the floor run
       (0.007 mV at tt). The count after the burst stays at 435, one event
       early, and is left as it is.
     - ``make inhibit`` against ``make inhibit_model`` (records of runs).
   * - 29
     - The own row ``synapse_weights`` reads 0.886 % at tt and 0.92 % at
       fast_hot, and 1.139 % at the crossing of ss, 0 C and 1.32 V, because
       the weight-1 packet carries the per-event charge of the switches.
     - moderate
     - Listed, not fixed. The planted fault still reads 12.9 % at tt.
     - Crossings record, open item ``crossings``.
   * - 30
     - The controller testbench accepted spikes during calibration: with
       ``running`` taken out of the spike register, ``spike`` pulsed 61
       times with ``cal`` high and no check failed.
     - moderate
     - ``spike`` is checked low at every edge of every calibration.
     - ``logic`` bench; the altered copy now fails 15 checks.
   * - 31
     - The testbench could not tell whether ``fire`` stops events, because
       its only dead-time case had no strobe between the trip and the
       sampling edge. With ``~fire`` taken out of ``accept`` no check
       failed.
     - minor
     - The dead-time case runs a second time with the train one clock edge
       later.
     - ``logic`` bench; the altered copy now fails 1 check.
   * - 32
     - The flow bench ran OpenSTA's ``check_setup`` without reading it. With
       the input delay of ``fire`` removed from the constraints, it warned of
       a missing input delay and an unconstrained endpoint, and the slacks
       were printed as before.
     - minor
     - The flow bench fails on any line that ``check_setup`` prints.
     - ``flow`` bench; ``measure::sta_setup_findings`` with cases of a
       clean and an unconstrained log.

The reviewer found sound: the model's search and dead time (the RTL's
own), its trip at a fixed level, the per-event offset of composed weights
(which reproduces the weight-15 packet), the charge sharing below the floor
(charge on ``sum`` conserved for both ports), the parameter reader, the
train's timing against the column decks, the controller testbench against
the inverted search and seven other altered copies, the reset test, both
clock edges and the derate in the flow's timing, the bound on ``en``
without a removal check, the steady drift of the packet bench's empty
windows, the threshold bench's checks of the applied code and ``cal``, and
the CPU time of the model bench (23 to 25 minutes a corner) and the
threshold bench (32 to 37 seconds a seed). Not reached: the model bench and
the threshold bench over seeds, the flow itself, ``signoff run``, the layout
fault, the model at mismatch seeds, and the circuit's response to a slow
crossing followed by a packet.

Review of the next phase and of the built blocks
------------------------------------------------

Before the leak, the refractory period and trim access were built, the
plan's section "Next phase" and the built blocks were read against the
specification in two independent readings: one by hand and arithmetic, one
with short decks on the schematic netlists at one thread (the bias
operating points at tt, slow_cold and fast_hot, the synapse latch at
fast_hot with a truncation tolerance of 1). The plan was changed for each
finding, and no limit was eased. The cases are phrased here with the test
or run that now covers each.

.. list-table::
   :header-rows: 1
   :widths: 4 36 9 30 21

   * - No.
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - 33
     - The loop, psrr, packet and leak benches instantiate ``neuron_open``,
       which keeps ``inn`` apart from ``sum``. A drawn column listed only as
       ``neuron`` would leave those rows on schematics, and the extraction's
       net names would not match the names that the leak bench reads.
     - serious
     - The column is to be drawn as ``neuron_open`` with ``sum``, ``inn`` and
       every port labelled, and ``neuron`` joins the two in SPICE. The
       corner file and the column's limits are locked and copied unchanged.
     - Next issue (drawing of the leaves and the column). Open item
       ``drawn_column``; ``signoff lock`` passes on the copied files.
   * - 34
     - A leak operation costs about one event of column simulation. Leak
       rows from long column runs at three corners, their repeat in the
       model and a leak train would add about 27 CPU-minutes to a CI that
       already took 161 to 174.
     - serious
     - The leak's charge and the resting level come from one short run of
       the leaf with ``sum`` and ``out`` held by sources and one dc point of
       the column (``leak_op``), which feeds the rows, the model and the
       planted fault. The first step is budgeted at 180 CPU-minutes.
     - CPU-minutes of CI in the closing note of each issue. Not met in this
       round: see case 43.
   * - 35
     - ``out`` rests q/Cl + I T/Cl above the reset level. With up to
       0.037 fC left by an uncompensated switch, q/Cl alone reaches 3.7 mV,
       and at the fast, hot, 1.08 V crossing (-4.9 pA) time constants of 16
       to 64 ms would rest above the 0.25 V swing.
     - serious
     - Only periods of 1, 2 and 4 clocks are offered (``leak_rate``), S1 is
       an NMOS matched by S3 so that S3 takes back what S1 leaves, and the
       resting level is computed from the leaf's charge and the column's dc
       current, with own rows of 5 mV at code 1 and 25 mV at code 3.
     - ``leak_op`` bench at every corner (``leak_charge``,
       ``leak_rest_code1``, ``leak_rest_code3``) and the planted fault
       ``leak_two_units``, which the charge row catches at every corner.
       The crossing's figure is in the records of runs.
   * - 36
     - At a 69 us interval a leak of code 1 lengthens the interval by about
       3.3 %, so a model with half the right leak passes the 2 % row, while
       one spike resolved a clock late moves the mean of five intervals by
       2.9 % and fails.
     - serious
     - A clock-locked sparse train in which the leak removes at least 20 %
       of each spike's charge, judged by the interval, the packets per spike
       and the fire times within 1 us.
     - ``model_leak`` bench at tt; see also case 44.
   * - 37
     - ``hold`` rose two gates after ``ev`` and the synapse latch closed one
       or two gates later. With ``accept`` falling 2.25 to 100 ps before
       ``ev`` rose, the plate sequence's enable showed runts of 0.2 to
       0.98 V at fast_hot with a truncation tolerance of 1, and a spurious
       packet of about 22 mV at the column benches' tolerance of 7.
     - serious
     - The latch is transparent only while ``ev`` and a delayed copy are
       both low, and ``hold`` is ``ev`` AND that copy. The clocked feedback
       of that latch still let 77.6 % of a packet through at fast_hot with
       a tolerance of 7, so its feedback is an always-on weak keeper
       (design notes).
     - ``latch_race`` bench on the synapse leaf at tolerances of 1 and 7,
       own row at most 1 % at every corner: 0.006, 0.005 and 0.205 % at
       tt, slow_cold and fast_hot.
   * - 38
     - The bias diode ran in deep weak inversion with its drain at 38 mV at
       fast_hot, out of saturation, while the copies sat 0.3 to 0.4 V
       higher. The op-amp's tail carried 262, 237 and 387 nA against the
       mirror's 200 nA, and the idle row, at tt only, could not see it.
     - serious
     - The diode's drain is held at the tail node's level by four cascode
       devices with their gates on ``vreset`` and a follower loop, and the
       bias input is 150 nA (case 45).
     - ``tail`` bench, own row at most 15 % at every corner: op-amp tail
       0.14, 0.33 and 0.78 %, comparator tail 5.24, 4.33 and 6.1 %;
       ``bias_start`` (settling and phase margin rows).
   * - 39
     - ``done`` rose at the tenth rising edge after ``en``, and at the
       fifteenth after a repeated search, so an ``en`` just after an edge
       gave 150 us against the 150 us limit, and CI measured the normal
       search only.
     - serious
     - SETTLE is one clock, as ``ibias`` flows for 50 us before ``en``.
     - ``logic`` bench with ``fire`` held at a range end, row
       ``calibration_time_repeat``: 129.999 us against 130; ``calibrate``
       bench for the normal search (75.1 us at tt).
   * - 40
     - At the fast, hot, 1.08 V crossing ``out`` drifts by 4.7 mV/ms, and
       with about 0.4 mV of linear window the comparator's input dwells
       there for tens of microseconds, so ``fire`` may chatter and toggle
       ``accept``.
     - moderate
     - A Schmitt output stage with about 0.1 mV of input-referred
       hysteresis.
     - ``slow_crossing`` bench, own row of exactly one rising ``fire`` edge
       at every corner; hysteresis 0.123, 0.160 and 0.089 mV at tt,
       slow_cold and fast_hot.
   * - 41
     - The latches are bistable at dc and the loop's operating point lost
       their state at slow_cold, so the loop with every plate on ``sum``
       had no figure there.
     - moderate
     - Resistors of 10 kOhm in the bench alone, from the latches' nodes to
       a rail, set their state.
     - ``loop_strobe`` bench, own row ``phase_margin_strobe`` at every
       corner: 63.4, 67.4 and 57.9 degrees.
   * - 42
     - ngspice lowers the case of d_cosim's ``sim_args``. From a checkout
       whose path holds an upper-case letter, the ``model`` bench handed
       d_cosim a controller path that did not exist; ngspice printed
       "Unable to open input file", ran on with no controller, and the
       bench failed later with "train: rst never falls".
     - serious
     - Every command bench that starts the controller links it into its
       run folder under a lower-case name, and a controller that cannot be
       opened fails the bench at once with that reason.
     - ``tests/cosim.test``, which runs the controller through d_cosim
       from a folder whose path holds an upper-case letter; it failed on
       the code before the fix and passes after.

Review of the changes made while building the next phase
--------------------------------------------------------

The built design departs from the plan, or fills in what it left open, in
six points: the bias input at 150 nA in place of 100 nA, the bias leaf's
diode held at the tail's level by a follower loop, the synapse latch with
an always-on keeper, NMOS switches S1 and S3 in the leak cell, the
configuration taken at the first two rising edges after ``en``, and the
comparator's Schmitt stage. One reader who had no part in these changes
read them against the specification, the changed plan and the built files,
and worked concrete cases by hand and in short runs of its own at one
thread. The project's documents and benches were changed for each
finding, as the table says, and no limit was eased.

.. list-table::
   :header-rows: 1
   :widths: 4 36 9 30 21

   * - No.
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - 43
     - The budget no longer closes. An event on the column costs 5.5
       CPU-seconds with the keeper latch against 4.5 with the first latch
       (1398 against 1163 Newton iterations, 233 against 209 time points),
       the model bench's train runs at three corners, and the leak train
       alone needs about 27 leak operations a spike where the plan gave it
       5 CPU-minutes.
     - serious
     - The model's train was shortened (weights 12 to 15, the column
       stopped 40 us after the model's 20th spike), the threshold bench
       leaves the kit's inner nodes out of its nodesets, and the cost is
       reported plainly. A cheaper strobe gating of the latch is written
       down in the design notes and not built.
     - CPU-minutes of CI in the closing note, against 180.
   * - 44
     - The ``model_leak`` rows of interval, packets and fire times pass with
       a model whose leak is 20 % off, because every trip of the clock-locked
       train falls on a push strobe.
     - moderate
     - A fourth row compares the level of ``out`` just before each push,
       model against transistors, at most 2 mV, where a tenth of error in
       the leak's 1 - a moves that level by about 7 mV.
     - Own row ``model_leak_level`` at tt.
   * - 45
     - The documents still gave the bias input as 100 nA, the ``ibias``
       pin's headroom of 0.21 V at slow_cold (1.08 V) was stated nowhere,
       the idle budget was not updated, and a design note still gave the
       bias loop's first values.
     - moderate
     - The port table, the datasheet and the design note give 150 nA, the
       pin's level per corner and its headroom, and the idle current.
     - README ports table; datasheet; ``idle`` row (1.37 uA at tt, stretch
       1.5 uA met).
   * - 46
     - The configuration is taken at the first two rising edges after
       ``en`` rises, so a change between them is taken, which the plan's
       "read while ``en`` is low" does not say.
     - minor
     - Written into the port table and the datasheet: the configuration
       inputs are stable from before ``en`` rises until the second rising
       edge after it.
     - ``logic`` bench, case "configuration changed between edges 1 and 2
       after en" (the value at edge 2 is taken, a change after it is not).

Found sound by that reading: the bias loop's phase margin (68 to 70
degrees by hand, 66 to 69 degrees from the overshoot of ``bias_start``),
a real PMOS source on ``ibias`` in place of the ideal one (146 nA), the
leak's S1 at slow_cold (8.3 MOhm, settled within the half period), the
latch written against its keeper within 4 ns, the controller's sequences
of trim load, leak and refractory count, and the Schmitt stage's effect
on the threshold (at most 0.08 mV). Not reached: the column benches at
slow_cold and fast_hot, the crossings, and the cheaper strobe gating.

Case found after that review
----------------------------

.. list-table::
   :header-rows: 1
   :widths: 4 36 9 30 21

   * - No.
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - 47
     - With ``vmem`` open and every top plate on ``sum``, the reset loop
       misses 55 degrees at tt and fast_hot; the documents gave the 2 pF
       pad only as the benches' load.
     - serious
     - Documents: ``vmem`` must carry the pad.
     - None.
