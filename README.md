# Iguron

Iguron is a microwatt integrate-and-fire neuron column for an event-based
image sensor, on IHP SG13G2. Weighted pixel events arrive on an excitatory and
an inhibitory port. Each accepted event moves a switched-capacitor charge
packet into a charge integrator, and a continuous-time comparator fires a
spike when the integrator output has risen by the threshold swing
`vth - vreset` (0.25 V). A SystemVerilog controller resets the integrator for
one clock period after each spike. At every enable the controller calibrates
the column by a successive-approximation search of a 5-bit trim DAC in the
op-amp's first stage, so that the offsets of the op-amp and the comparator
cancel in the threshold swing.

The integrator is a two-stage Miller op-amp whose compensation capacitor Cc
runs in series with an rppd nulling resistor Rz from the first-stage output to
the output. Devices are sg13_lv MOS, cap_cmim and rppd only.

## Block diagram

```
            exc_ev, exc_w[3:0]        inh_ev, inh_w[3:0]
                   |                         |
              +---------+               +---------+
   vth, vreset| synapse |               | synapse |vreset, vth
              +----+----+               +----+----+
                   |          sum            |
                   +-----------+-------------+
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
                                                       |       |
                                                     fire -----+
                                                       |
   clk, en --> controller (d_cosim) --> rst, cal, trim[4:0], accept, spike, done
   ibias  --> bias --> nb (op-amp, trim DAC, comparator)
```

## Ports

| Port | Direction | Level | Function |
|---|---|---|---|
| vdd, vss | supply | 1.08 to 1.32 V | one supply for the column and its logic |
| ibias | in | 100 nA | bias current sunk into the column |
| vreset | in | 0.6 V | reset level of the integrator and synapse reference |
| vth | in | 0.85 V | comparator threshold and synapse reference |
| clk | in | 100 kHz | controller clock |
| en | in | logic | enable, asynchronous, held low while vdd ramps and until ibias has flowed for 50 us |
| exc_ev, inh_ev | in | logic | event strobes, high for at least 1.5 us and low for at least 2.5 us |
| exc_w[3:0], inh_w[3:0] | in | logic | weights, stable from 100 ns before the strobe rises until it falls |
| spike | out | logic | one clock period high per spike |
| done | out | logic | calibration finished |
| vmem | out | analog | integrator output for test, through a 370 kOhm rppd |

The two strobe ports share the summing node. A strobe must fall no earlier
than 1.5 us after the latest rise on either port. A strobe that falls sooner
takes part of the other port's new packet with it (about a fifth of a weight-1
packet when a weight-15 strobe falls 50 ns after the rise).

The integrator is linear for `vmem` from 0.3 V to 0.95 V (0.3 V to 0.9 V at
slow_cold), which holds about 120 weight units of net inhibition below the
reset level. Inhibition beyond that drives `vmem` towards vss and is not
clipped. The summing node then leaves `vreset`, inhibitory packets shrink and
the next excitatory packets are larger, so the count to the next spike no
longer follows the weight units. In the `inhibit` run at tt on the extracted
core, 1005 units of inhibition were followed by 450 excitatory units before
the spike, and by 435 on the model (records of runs).

A weight unit moves `vmem` by about 2.38 mV, so a weight-1 train fires after
105 events. The drawn Cint carries 48.9 fF of wiring and plate fringe beyond
its 100 units, while the synapse units are still schematics without it. The
column leaks about 1 pA out of `sum` (the input pair's gate current), which
raises `vmem` by about 1 mV/ms at tt with no events.

## Drawn core

The integrator core (op-amp with Cc and Rz, trim DAC with its half unit,
Cint) is drawn by the Magic script `layout/integrator.tcl`, which places the
kit's device generators and draws the wiring. `make layout` writes
`build/layout/integrator.gds`, and `signoff/integrator.toml` judges it with
the kit's DRC deck, LVS against the schematic and the open-loop gain of the
core alone. Every bench of `signoff/iguron.toml` simulates the core's
capacitance-only extraction, while the other blocks are still schematics.
`make rules` measures LU.b and the wide-metal spacing rules on the GDS with
the project's own script (`layout/rules.tcl`), which CI runs.

![layout of the integrator core](doc/integrator_layout.png)

The trim DAC is on the left, with its 31 unit strings and the two halves of
the half unit as 33 rows of one string each, dummy rows at both ends and the
bit channels (inverters and steering pairs) above. Each bit's rows lie
symmetrically about the centre row, which holds bit 0. The load quad, the
input quad and a row with the tail and the sink are in the centre, above
Cint, and M6 sits beside the load in the same well. Cint is 10 by 10 units in
a ring of dummy units, with `sum` leaving on TopMetal2 at the bottom edge.
Cc is at the bottom right and Rz, nine straight rppd segments of 57.78 um in
series, in a column on the right. The other ports are on the top edge. The
picture is drawn by `make png` (`layout/plot.tcl`).

| Figure | Value | Run |
|---|---|---|
| Cell size | 118.7 um by 93.5 um (11,098 um2, `integrator.area_um2`) | lvs in `signoff run signoff/integrator.toml` |
| DRC, kit deck | no violation | drc, same run |
| LVS | 279 devices and 13 ports match | lvs, same run |
| Extracted wiring capacitance | 711 fF | pex, same run |
| Capacitance between `sum` and `out` beyond the 100 units | 48.9 fF | `signoff extract signoff/integrator.toml` |
| Core open-loop DC gain, tt, slow_cold, fast_hot | 73.98, 72.98, 73.30 dB (at least 60 dB) | openloop, same run |
| LU.b, farthest N+ point from a substrate tie | 19.74 um (at most 20 um) | `make rules` |
| Wide-metal spacing, Metal1 to Metal5 and TopMetal2 | no violation | `make rules` |

The core is larger than the plan's 90 by 80 um, mostly because of the 100
Cint units with their ring, the 99 unit devices of the DAC and the 54 um wide
input quad with its dummies.

## Results

The figures below come from the extracted core (C-only) with every other
block as a schematic. The rows of the specification and the own rows are
from `signoff run signoff/iguron.toml` in a CI run of this revision's
circuits and benches (`.ci/run` on a fresh clone), the others from
`signoff sim signoff/iguron.toml BENCH --corner tt,slow_cold,fast_hot` on the
same circuits. The threshold rows are the worst of 20 mismatch seeds.

| Figure | tt | slow_cold | fast_hot | Specification |
|---|---|---|---|---|
| Op-amp open-loop DC gain | 73.98 dB | 72.98 dB | 73.29 dB | at least 60 dB |
| Loop gain in reset at low frequency | 73.97 dB | 72.98 dB | 73.28 dB | |
| Loop unity-gain frequency | 740 kHz | 724 kHz | 1.02 MHz | |
| Loop phase margin | 70.7 deg | 75.3 deg | 68.8 deg | at least 55 deg |
| Loop phase margin with every top plate of both ports on `sum` | 62.1 deg | not measured | 60.3 deg | at least 55 deg (own row) |
| PSRR at 1 kHz, output in reset | 60.3 dB | 59.5 dB | 62.8 dB | at least 40 dB |
| Overshoot of a 10 mV step in reset | 4.11 % | 3.26 % | 3.85 % | |
| Phase margin from the overshoot (second-order relation) | 65.8 deg | 67.0 deg | 66.2 deg | |
| Threshold-swing error after trim | 0.32 mV | 0.48 mV | 0.30 mV | at most 2.5 mV (stretch 1 mV) |
| Largest trim step, input-referred | 0.69 mV | 0.81 mV | 0.69 mV | at most 1.5 mV |
| Codes to the nearer end of the range, fewest | 9 | 10 | 10 | at least 1 |
| Offset before trim (code 16), range of 20 seeds | -2.2 to 3.9 mV | -2.4 to 3.9 mV | -2.2 to 3.4 mV | |
| Vo left on the virtual ground, range of 20 seeds | -2.3 to 1.7 mV | -1.9 to 2.1 mV | -2.4 to 1.7 mV | |
| Calibration time from enable | 95.1 us | 95.1 us | 95.1 us | at most 150 us |
| Threshold error after the calibration transient | 0.013 mV | 0.129 mV | 0.067 mV | at most 2.5 mV |
| Weight-1 events per spike | 105 | 105 | 105 | |
| Charge per spike against Cint times 0.25 V | 0.11 % | 0.52 % | 0.39 % | within 3 % |
| Charge to the nominal trip, last packet split | 104.10 packets, -0.75 % | 104.61 packets, +0.14 % | 104.35 packets, -1.00 % | |
| Cint from the simulated netlist | 1049.5 fF | 1145.4 fF | 953.7 fF | |
| Net current into `sum`, worst of three output levels | -1.01 pA | -0.42 pA | -0.43 pA | at most 2 pA (own row) |
| Idle current, supply and bias input | 0.98 uA | | | at most 2.8 uA (stretch 1.5 uA) |
| Spikes for four bursts of 1.2 thresholds and one of 0.6 | 4 | 4 | 4 | exactly 4 |
| Strobes lost in the spikes' dead time, same train | 4 | 4 | 4 | |
| Packet error at the closest strobe spacing | 0.65 % | 0.45 % | 0.15 % | at most 1 % (own row) |
| Lowest vmem reached by full weight-15 steps | 0.028 V | 0.025 V | 0.103 V | at most 0.3 V (own row) |
| Packets of weight 2 to 15 against w times the weight-1 packet, worst | 0.89 % | 0.65 % | 0.93 % | at most 1 % (own row) |
| Mean spike interval, model against transistors, 20-spike train | 0.00 % | 0.00 % | 0.00 % | at most 2 % |
| Spikes of that train with other accepted events on the model | 0 | 0 | 0 | none (own row) |
| Largest difference of the fire times, model against transistors | 0.22 us | 0.22 us | 0.19 us | at most 1 us (own row) |

At slow_cold the operating point of the `loop_strobe` bench leaves the
synapse latches at rest, so that row runs at tt and fast_hot only. In the
CI run of this revision `signoff run signoff/iguron.toml` and `signoff run
signoff/integrator.toml` both end SIGNOFF PASS, with all four planted faults
caught. The open items of `signoff/pending` (the crossings, the loop with
every top plate on `sum` at slow_cold, and a latch numerics case) are the
project's own and fail no check of either configuration.

The `threshold` bench takes each of the 32 codes as a DC operating point of
the reset loop with `cal` high, as in the search, and applies the search rule
to the comparator's decisions. A second run sets the searched code with `cal`
low, as the controller leaves it one clock before `rst` falls, takes the reset
level as an operating point and sweeps the comparator's trip at `vth`. The
operating points of the codes start from nodesets taken at code 8 or 24,
because Newton iterations from a cold start do not converge in this loop (see
the design notes). In the tt run without mismatch the levels agree to within
3.3 uV with a transient that holds each code for 5 us. The half unit moves
the reset level by 0.29 mV at tt when `cal` falls, about half the nominal
step.

The loop and the step give different phase margins because the reset loop is
not a second-order system. The pad load behind the `vmem` resistor adds a
slow pole-zero pair near 200 kHz, and a weight-15 packet delivered with the
shortest strobe comes out 0.4 % small for the same reason (see the design
notes). The op-amp alone keeps 55 degrees with at most 0.42 pF directly on
`out` at tt and 0.26 pF at fast_hot (`make opamp_load`, records of runs),
so any load on `out` beyond the comparator input must go through the
`vmem` resistor.

## Current into sum and charge per spike

The current into `sum` is the column's leak rate. The `leak` bench holds the
integrator output at 0.6, 0.725 and 0.85 V with the reset switch open and no
events, and sums the dc currents of the devices on the node. The figures
below are for 0.6 V on the extracted core, and the other two levels differ by
at most 0.01 pA. Current into the node is positive and lowers the integrator
output.

| Current into `sum` | tt | slow_cold | fast_hot |
|---|---|---|---|
| Input pair gates (`inn`) | -1.40 pA | -0.47 pA | -5.74 pA |
| Reset switch | +0.17 pA | +0.02 pA | +2.27 pA |
| Excitatory synapse, top-plate switches | +0.11 pA | +0.01 pA | +1.52 pA |
| Inhibitory synapse, top-plate switches | +0.11 pA | +0.01 pA | +1.52 pA |
| Net | -1.01 pA | -0.42 pA | -0.43 pA |

At fast_hot with the low supply (1.08 V), a crossing outside the sign-off
corners, the input pair draws 7.6 pA and the net current is -4.9 pA, beyond
the 2 pA of the own row (records of runs, crossings).

The `packet` bench delivers single events of weight 1, 2, 4, 8 and 15 on each
port, 10 us apart, and fits a straight line to the charge of each event, taken
as Cint times the step of the integrator output less the drift of empty
windows. Charge is counted in the port's own direction.

| Single events | tt | slow_cold | fast_hot |
|---|---|---|---|
| Excitatory slope, per weight unit | 2.515 fC | 2.757 fC | 2.269 fC |
| Excitatory offset, per event | -0.019 fC | -0.018 fC | -0.009 fC |
| Inhibitory slope, per weight unit | 2.508 fC | 2.749 fC | 2.263 fC |
| Inhibitory offset, per event | -0.029 fC | -0.037 fC | -0.011 fC |

The `charge` bench counts the weight-1 events accepted from the end of the
calibration reset to the first trip, and refers them to the corner's Cint as
summed from the simulated netlist (the 100 cap_cmim units and the extracted
capacitance between `sum` and `out`). It also splits the last packet at the
nominal trip level, the reset level plus `vth - vreset`, which leaves the
threshold-swing error out of that figure. A transient of the column drifts at
a rate that differs from its dc leakage by 1.3 to 3.3 pA, in a direction that
depends on the corner, because ngspice rounds the currents in the 55 mOhm
plate resistors of the kit's cap_cmim. Over a window of 430 us this moves the
charge-per-spike figures by up to about 0.6 % at fast_hot (see the design
notes).

## Real-number model

The model (`rtl/neuron_model.sv`) holds the integrator output as a real
number around the controller's own RTL. The `model` bench takes its
parameters at each corner from short transient runs of the real blocks and
writes them to `parameters.txt` in its run folder, so nothing is carried
over from another run.

| Block run | Parameters |
|---|---|
| Single events of weight 1, 2, 4, 8 and 15 on each port, 10 us apart, less the drift of empty windows | `exc_W`, `inh_W`, `packet_delay`, `release_step` |
| The `leak` bench's deck and script, out held at 0.6, 0.725 and 0.85 V, mean of the net dc currents into `sum` over Cint of the netlist | `leak` |
| 300 us without events after the release, 100 ns steps, drift of `out` | `leak` of the train's model only |
| 24 inhibitory events of weight 15, the level where `out` rests | `floor` |
| Reset loop stepped through the 32 codes, with `cal` high and low | `reset_cal_N`, `reset_run_N`, `trip_cal` (midway between the two codes where `fire` changes) |
| DC sweep of `vreset` through `vth` with `cal` low | `trip_run` |
| Steps of `out` from 10 mV below the trip to 0.5, 2.5, 10 and 30 mV above, and a fall to 0.6 V | `overdrive_N`, `delay_N`, `fall_delay` |

The bench then runs one event train on the column, with the controller
through d_cosim, and on the model in Icarus (`benches/model_train.sv`). Both
read the list `benches/model_train.txt`, which `benches/model_train.tcl`
writes from a fixed seed. It holds 300 strobes 5 us apart, each rising
0.5 us after a clock edge from 170.5 us, so that every trip has at least
4.5 us to the falling edge that samples it. Eleven strobes in twelve are
excitatory with weights 8 to 15, and the others inhibitory with weights 4
to 12. The mean interval is the time from the end of the calibration reset
to the 20th spike, divided by 20, with the spike times of the controller's
output. The column stops 100 us after the model's 20th spike.

| Figure | tt | slow_cold | fast_hot | Specification |
|---|---|---|---|---|
| Mean spike interval, model against transistors | 0.00 % | 0.00 % | 0.00 % | at most 2 % |
| Mean spike interval | 69.25 us | 69.25 us | 69.25 us | |
| Accepted events per spike, model against transistors | equal at every spike | equal at every spike | equal at every spike | |
| Largest difference of the fire times, model less transistors | -0.22 us | -0.22 us | -0.19 us | at most 1 us, magnitude (own row) |
| Calibrated code, column and model | 15, 15 | 15, 15 | 15, 15 | |
| Run time of the bench in CI | 22.7 min | 23.7 min | 21.4 min | |

The transient of the column drifts 1 to 3 pA away from its dc leakage,
because ngspice rounds the currents in the plate resistors of cap_cmim (see
the design notes). The model that runs the train therefore takes the drift
of the idle window as its leak (`parameters_train.txt`), while the
parameter file of the model (`parameters.txt`) carries the dc figure, which
is the one to use for records at low event rates. With the dc figure in the
train, four spikes at slow_cold took one event more or less.

Spikes are resolved at the falling clock edge, so the interval error reads
zero whenever every spike of the model falls in the same clock period as on
the transistors. Two own rows of the same run hold the rest: no spike may
take a different number of accepted events on the model (`model_packets`),
and the fire times may differ by at most 1 us (`model_fire_time`). The
figures come from the `model` bench in the CI run of this revision, on the
extracted core with every other block as a schematic. Some of the
parameters:

| Parameter | tt | slow_cold | fast_hot |
|---|---|---|---|
| `exc_1`, `exc_15` | 2.400, 35.95 mV | 2.403, 36.10 mV | 2.390, 35.69 mV |
| `inh_1`, `inh_15` | 2.368, 35.83 mV | 2.384, 35.98 mV | 2.352, 35.58 mV |
| `leak` from the dc currents (negative where `out` rises) | -0.97 V/s | -0.37 V/s | -0.45 V/s |
| `leak` of the train's model, drift of the idle window | -2.45 V/s | 1.22 V/s | -2.87 V/s |
| `floor`, where `out` rests | 0.007 mV | 0.007 mV | 0.033 mV |
| `trip_cal`, `trip_run` | 0.59983, 0.84987 V | 0.59984, 0.84992 V | 0.59977, 0.84982 V |
| `delay_1` to `delay_4` (0.5 to 30 mV) | 1.73, 1.02, 0.58, 0.36 us | 1.38, 0.80, 0.44, 0.27 us | 1.48, 0.86, 0.48, 0.29 us |
| `fall_delay` | 0.37 us | 0.40 us | 0.24 us |
| `packet_delay` | 0.145 us | 0.155 us | 0.115 us |
| `release_step` | 0.08 uV | -7.1 uV | 39 uV |

## Controller

The controller (`rtl/controller.sv`) is synchronous to `clk` and uses both of
its edges. `en` clears every register asynchronously, and its release passes
a two-flop synchroniser before the calibration moves.

| Register | Bits | Edge | Value while `en` is low |
|---|---|---|---|
| enable_sync | 2 | rising | 00 |
| phase | 2 | rising | SETTLE |
| settle_count | 2 | rising | 0 |
| trial | 5 | rising | 10000 |
| trim | 5 | rising | 10000 |
| repeated, done, running | 1 each | rising | 0 |
| decision | 1 | falling | 0 |
| spike | 1 | falling | 0 |

| Output | While `en` is low | In operation |
|---|---|---|
| rst | 1 | `~running \| spike` |
| cal | 1 | `~done` |
| trim[4:0] | 10000 | calibrated code |
| accept | 0 | `running & ~fire & ~rst` |
| spike | 0 | one period per trip |
| done | 0 | 1 |

Rising edges are counted from the first one after `en` rises. Edges 1 and 2
pass the synchroniser, edges 3 and 4 wait, and edges 5 to 9 set the trial
bits from the top. `fire` is sampled at the falling edge that follows each
trial, 5 us after it, and a high sample clears the trial bit at the next
rising edge. `done` rises and `cal` falls at edge 10, and `rst` falls at edge
11. A search that ends at code 0 or 31 runs once more on edges 10 to 14, so
that `done` rises at edge 15 and `rst` falls at edge 16. Calibration is thus
done 90 to 100 us after `en` rises, or 140 to 150 us when the search repeats.
In operation a high sample of `fire` at a falling edge holds `spike` and
`rst` high until the next falling edge, and strobes from the trip until `rst`
falls are not accepted (10 to 20 us of dead time).

The testbench `benches/controller_tb.sv` runs the real-number model with the
controller through calibrations at known offsets, both range ends with the
repeated search, `fire` forced high or low, spikes with the dead time (with
the trip after a strobe that follows a rising edge and after one that
follows a falling edge), and `en` falling in the search and in a spike
reset. `spike` is checked low through every calibration. Its expected values come
from the search rule written out in the testbench. The reset test
`benches/controller_reset.sv` starts the controller with every input unknown
and counts the output bits that are unknown or away from their reset value
while `en` is low, first with `clk` and `fire` unknown and then with them
running. `make logic` runs both in Icarus.

The controller goes through the stock OpenROAD flow of the PDK
(`flow/config.mk`, `flow/constraint.sdc`, run by `flow/run.tcl`). The clock
is 10 us, `fire` and the outputs are budgeted 2 us of the period, and `en`
is bounded to 2 us without a removal check. Both corners carry a 5 % derate.
The `flow` bench counts violations from the flow's reports and times the
final netlist with OpenSTA at each corner alone, with the parasitics that
the flow extracted, and fails on anything that OpenSTA's `check_setup`
reports (a missing delay, an unconstrained endpoint, an unclocked register). The worst setup slack is that of the bound on `en`. The
figures below are from `signoff sim signoff/iguron.toml flow` and `signoff
sim signoff/iguron.toml logic` on this revision, and `make flow` repeats the
first.

| Figure | Value | Specification |
|---|---|---|
| Failed checks of the controller testbench | 0 of 313 | at most 0 |
| Output bits unknown or wrong after reset | 0 of 20 (10 in each phase) | at most 0 |
| Cells | 137 (22 registers), 2107 um2 | |
| Die | 17,620 um2 (core 9,208 um2, 23 % used) | |
| Routing DRC, antenna and unrouted nets | 0, 0, 0 | at most 0 in all |
| Worst setup slack, slow (1.08 V, 125 C) and fast (1.32 V, -40 C) | 1999.03 ns, 1999.59 ns | at least 0 |
| Worst hold slack, slow and fast | 0.279 ns, 0.118 ns | at least 0 |
| CPU time of the flow bench | 60 to 73 s in two runs | |

## Simulation cost

An event on the whole column costs about 3.9 CPU-seconds on the extracted
core at tt (`event_cost` bench, `make cost`), against 9.8 CPU-seconds for the
first cut on the same bench. Two CI runs of this revision's circuits and
benches (`.ci/run` on a fresh clone with 8 cores) took 33 and 37 minutes and
about 161 and 174 CPU-minutes, of which `signoff run signoff/iguron.toml`
took 32 and 35 minutes. The
slowest bench is the model bench, 21 to 24 minutes a corner and 68 in all,
then the threshold bench at about 38 seconds a seed (39 minutes over its 60
seeds), the charge bench at about 6 minutes a corner and the neuron bench at
about 5. These are the run times of each run folder under the full load of
CI. Most of the gain comes from keeping ngspice's
truncation-error tolerance at its default in decks with XSPICE devices, from
a synapse whose bits run their own plate sequence in place of shared delay
chains, and from a controller boundary of one kit inverter per signal with a
100 ns output delay of d_cosim. The design notes give the figures. The
model bench spends about 4 minutes of each corner in the block runs and the
rest in the column's train of about 295 strobes, which runs until 100 us
after the model's 20th spike.

## Use

```
make sim      # the column's main job: the neuron bench at typical
make check    # everything that CI runs
```

`make` builds the xschem netlists, the controller for d_cosim and the layout
of the core. `make test` runs the tcltest suite of the measurement code and
of the layout-rule script, `make rules` measures LU.b and the wide-metal
spacing on the core, and `make png` redraws the layout picture. `make logic`
and `make flow` run the controller's testbenches and its flow. `make
inhibit`, `inhibit_model`, `step`, `cost`, `power_up`, `ramp_rates`,
`opamp_load`, `forced_code`, `worst_seed` and `crossings` repeat runs kept
outside CI, whose results are in `doc/records.rst`. `make characterize` runs the op-amp's
characterization testbenches at tt, and `make plots` reruns the neuron, loop,
threshold and op-amp open-loop runs at tt and redraws the plots of the
datasheet, `doc/datasheet.rst` (gnuplot, Debian package `gnuplot-nox`, which
CI does not need). The crossings and worst seeds run on the
configuration `crossings/iguron.toml`, which adds corners and sampled rows
to `signoff/iguron.toml` outside `signoff/`, so that CI does not run it.

The sign-off is made by `signoff`, a tool that the project needs and does not
contain (`signoff help`). The last line of `signoff run` is its verdict, and
only SIGNOFF PASS is signed off. Until then every unmet row and every part
not yet built stands in `signoff/pending`, which `make check` prints.

## Layout of the sources

| Folder | Contents |
|---|---|
| cells | xschem leaf cells and symbols: bias, opamp, trim_dac, reset_switch, comparator, synapse (written by `cells/synapse.tcl`) |
| spice | integrator, neuron and iguron levels |
| layout | Magic script of the drawn core and of its picture, and the own layout-rule script |
| rtl | controller in SystemVerilog, its d_cosim wrapper and the real-number model |
| flow | configuration, constraints and scripts of the controller's OpenROAD flow |
| benches | ngspice decks and their Tcl measurement scripts |
| tcl | measurement procedures and the GDS reader of the layout-rule script |
| plots | Tcl scripts that turn run folders into the datasheet's plots |
| tests | tcltest suites, their cases and the planted faults |
| signoff | configurations, locked limits and the pending list |
| crossings | configuration of the recorded crossing and mismatch runs |
| doc | datasheet, design review, design notes, recorded runs and the pictures |
