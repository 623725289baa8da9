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
     - ``charge`` bench at every corner. The run with the calibrated code forced
       one code lower has not been made yet (open item ``forced_code_charge``).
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
     - Not built yet (open item ``fault_compensation``).
   * - 5
     - A seed with 5.5 mV of comparator offset makes excitatory packets 2 %
       small and inhibitory ones 2 % large, so a weight-1 train needs 104 events
       and balanced traffic drifts.
     - moderate
     - Comparator input devices of at least 20 um2 (spread at most 1.5 mV), and
       the Vo term in the charge budget. The model carries Vo.
     - ``threshold`` bench prints Vo for every seed. The charge and balanced
       train runs at the worst seeds have not been made yet (open item
       ``worst_seed_charge``).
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
       of error, the failure that the port condition prevents. The
       logic-bench case with ``fire`` stuck is not built yet (open item
       ``power_up``).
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
       predicted. The model, which must take the same limit from the
       ``floor`` bench, is not built yet.
     - ``floor`` bench, row ``vmem_floor`` (at most 0.3 V) at every corner;
       ``inhibit`` run recorded in the records of runs (``make inhibit``).
       The comparison of the model with the transistors on this burst is the
       open item ``inhibit_model``.
