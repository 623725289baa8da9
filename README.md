# Iguron

Iguron is a microwatt integrate-and-fire neuron column for an event-based
image sensor, on IHP SG13G2. Weighted pixel events arrive on an excitatory and
an inhibitory port. Each accepted event moves a switched-capacitor charge
packet into a charge integrator, and a continuous-time comparator fires a
spike when the integrator output has risen by the threshold swing
`vth - vreset` (0.25 V). A SystemVerilog controller resets the integrator for
one, two, four or eight clock periods after each spike (the refractory
period), and a leak capacitor of one synapse unit can pull the integrator
output back towards its reset level once every one, two or four clock
periods. At every enable the controller calibrates the column by a
successive-approximation search of a 5-bit trim DAC in the op-amp's first
stage, so that the offsets of the op-amp and the comparator cancel in the
threshold swing, or loads a trim code given on `trim_in`, and it shows the
code in use on `trim_code`.

The integrator is a two-stage Miller op-amp whose compensation capacitor Cc
runs in series with an rppd nulling resistor Rz from the first-stage output to
the output. Devices are sg13_lv MOS, cap_cmim and rppd only.

## Block diagram

```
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
```

## Ports

| Port | Direction | Level | Function |
|---|---|---|---|
| vdd, vss | supply | 1.08 to 1.32 V | one supply for the column and its logic |
| ibias | in | 150 nA | bias current sunk into the column; the pin sits at 0.74, 0.87 and 0.54 V at tt, slow_cold and fast_hot, so a source needs 0.21 V of headroom at slow_cold (1.08 V) |
| vreset | in | 0.6 V | reset level of the integrator, synapse and leak reference |
| vth | in | 0.85 V | comparator threshold and synapse reference |
| clk | in | 100 kHz | controller clock |
| en | in | logic | enable, asynchronous, held low while vdd ramps and until ibias has flowed for 50 us |
| exc_ev, inh_ev | in | logic | event strobes, high for at least 1.5 us and low for at least 2.5 us |
| exc_w[3:0], inh_w[3:0] | in | logic | weights, stable from 100 ns before the strobe rises until it falls |
| leak_rate[1:0] | in | logic | 0 no leak; 1, 2, 3 one leak operation every 1, 2 and 4 clock periods |
| refractory[1:0] | in | logic | 0 to 3: reset held 1, 2, 4 and 8 clock periods after a spike |
| trim_load | in | logic | 1: skip the search and use `trim_in` |
| trim_in[4:0] | in | logic | trim code loaded when `trim_load` is 1 |
| spike | out | logic | one clock period high per spike |
| done | out | logic | calibration finished |
| trim_code[4:0] | out | logic | trim code in use, valid while `done` is high (10000 while `en` is low and through the search) |
| vmem | out | analog | integrator output for test, through a 370 kOhm rppd; carries the 2 pF test pad and is never left open |

The configuration inputs (`leak_rate`, `refractory`, `trim_load`, `trim_in`)
are taken at the first two rising clock edges after `en` rises and held from
then until `en` falls, so they must be stable from before `en` rises until
the second rising edge after it (10 to 20 us). A change while `en` is high
takes effect at the next enable.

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
core, 1005 units of inhibition were followed by 435 excitatory units before
the spike, and by 435 on the model with its share and level below the floor
(records of runs).

A weight unit moves `vmem` by about 2.38 mV, so a weight-1 train fires after
105 events. The drawn Cint carries 48.9 fF of wiring and plate fringe beyond
its 100 units, while the synapse units are still schematics without it. The
column leaks about 1.2 pA out of `sum` (the input pair's gate current), which
raises `vmem` by about 1.2 mV/ms at tt with no events and the leak off.

## Modes

**Leak.** With `leak_rate` 1 to 3 the leak cell takes one operation every 1,
2 or 4 clock periods: its capacitor Cl, one synapse unit (10 fF), is reset
to `vreset` on both plates and then placed with its top plate on `sum` and
its bottom plate on `out`, so that each operation moves `out` towards its
resting level by the fraction Cl/(Cint + Cl). Per operation
`out = v_rest + a (out - v_rest)`, and the time constant is the operation
period over 1 - a. The resting level lies q/Cl + I T (Cint + Cl)/(Cint Cl)
from the reset level, where q is the charge that the switches leave on
`sum` per operation, I the column's dc current out of `sum` and T the
operation period. Figures from `signoff sim signoff/iguron.toml leak_op
--corner tt,slow_cold,fast_hot` (the leaf on the schematic, the column's dc
point on the extracted core); code 2 is interpolated from codes 1 and 3,
which the bench prints, as the level is linear in T.

| Figure | tt | slow_cold | fast_hot | Limit |
|---|---|---|---|---|
| a per operation | 0.99056 | 0.99052 | 0.99060 | |
| Time constant, code 1, 2, 3 | 1.06, 2.12, 4.24 ms | 1.06, 2.11, 4.22 ms | 1.06, 2.13, 4.26 ms | |
| Charge per operation against Cl (out - sum), error | 0.062 % | 0.002 % | 0.248 % | at most 10 % (own row) |
| Resting level from the reset level, code 1 | +1.35 mV | +0.49 mV | -1.67 mV | at most 5 mV, magnitude (own row) |
| Resting level, code 2 | +2.58 mV | +0.98 mV | -2.84 mV | |
| Resting level, code 3 | +5.06 mV | +1.96 mV | -5.17 mV | at most 25 mV, magnitude (own row) |

A positive level lies above `vreset`, towards the threshold. At the fast,
hot, 1.08 V crossing the column's current is larger (records of runs), and
the level at code 3 grows with it.

**Refractory period.** `refractory` 0 to 3 holds `rst` for 1, 2, 4 or 8
clock periods after a trip, from the falling edge that sampled `fire`.
`spike` is high for the first period only. Strobes are not accepted from
the trip until `rst` falls.

**Trim access.** With `trim_load` high at enable the search is skipped and
the trim DAC takes `trim_in`; `cal`, `done` and `rst` keep their order and
times relative to each other, and `done` rises 20 to 30 us after `en`.
`trim_code` shows the code in use while `done` is high, either the
searched or the loaded one, so a code found once can be stored outside and
loaded at later enables.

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
block as a schematic, from `signoff sim signoff/iguron.toml BENCH --corner
tt,slow_cold,fast_hot` on this revision's circuits and benches (one run
folder a bench). CI runs the same benches in `signoff run
signoff/iguron.toml`. The threshold rows are the worst of 20 mismatch
seeds.

| Figure | tt | slow_cold | fast_hot | Specification |
|---|---|---|---|---|
| Op-amp open-loop DC gain | 73.55 dB | 72.23 dB | 74.01 dB | at least 60 dB |
| Loop gain in reset at low frequency | 73.54 dB | 72.22 dB | 74.00 dB | |
| Loop unity-gain frequency | 876 kHz | 987 kHz | 764 kHz | |
| Loop phase margin | 72.8 deg | 78.9 deg | 65.2 deg | at least 55 deg |
| Loop phase margin with every top plate of both ports on `sum` | 63.4 deg | 67.4 deg | 57.9 deg | at least 55 deg (own row) |
| PSRR at 1 kHz, output in reset | 61.3 dB | 61.2 dB | 61.1 dB | at least 40 dB |
| Overshoot of a 10 mV step in reset | 4.20 % | 3.17 % | 6.69 % | |
| Phase margin from the overshoot (second-order relation) | 65.7 deg | 67.2 deg | 62.5 deg | |
| Op-amp tail against 2 x `ibias`, comparator tail against `ibias` | +0.14 %, +5.24 % | -0.33 %, +4.33 % | +0.78 %, +6.10 % | at most 15 % (own row) |
| Bias settling after `ibias` is let in, phase margin from its overshoot | 17.2 us, 65.6 deg | 17.6 us, 68.8 deg | 17.1 us, 67.7 deg | at most 50 us, at least 55 deg (own rows) |
| Threshold-swing error after trim | 0.45 mV | 0.59 mV | 0.37 mV | at most 2.5 mV (stretch 1 mV) |
| Largest trim step, input-referred | 0.74 mV | 0.87 mV | 0.70 mV | at most 1.5 mV |
| Codes to the nearer end of the range, fewest | 11 | 12 | 11 | at least 1 |
| Offset before trim (code 16), range of 20 seeds | -2.2 to 2.8 mV | -1.9 to 2.5 mV | -2.1 to 2.7 mV | |
| Vo left on the virtual ground, range of 20 seeds | -2.3 to 1.5 mV | -1.7 to 1.2 mV | -2.3 to 1.4 mV | |
| Calibration time from enable | 75.1 us | 75.1 us | 75.1 us | at most 150 us |
| Calibration time with a repeated search (`logic` bench) | 129.999 us | | | at most 130 us (own row) |
| Threshold error after the calibration transient | 0.017 mV | 0.169 mV | 0.024 mV | at most 2.5 mV |
| Comparator hysteresis; rising `fire` edges for one slow crossing | 0.123 mV; 1 | 0.160 mV; 1 | 0.089 mV; 1 | exactly 1 edge (own row) |
| Weight-1 events per spike | 105 | 105 | 106 | |
| Charge per spike against Cint times 0.25 V | 0.11 % | 0.52 % | 0.56 % | within 3 % |
| Charge to the nominal trip, last packet split | 104.57 packets, -0.30 % | 104.67 packets, +0.20 % | 105.74 packets, +0.31 % | |
| Cint from the simulated netlist | 1049.5 fF | 1145.4 fF | 953.7 fF | |
| Net current into `sum`, worst of three output levels | -1.24 pA | -0.54 pA | +1.07 pA | at most 2 pA (own row) |
| Idle current, supply and bias input | 1.37 uA | | | at most 2.8 uA (stretch 1.5 uA) |
| Spikes for four bursts of 1.2 thresholds and one of 0.6 | 4 | 4 | 4 | exactly 4 |
| Strobes lost in the spikes' dead time, same train | 4 | 4 | 4 | |
| Packet error at the closest strobe spacing | 0.31 % | 0.20 % | 0.53 % | at most 1 % (own row) |
| Lowest vmem reached by full weight-15 steps | 0.029 V | 0.027 V | 0.066 V | at most 0.3 V (own row) |
| Packets of weight 2 to 15 against w times the weight-1 packet, worst | 0.33 % | 0.36 % | 0.64 % | at most 1 % (own row) |
| Partial packet when `accept` or a weight changes at a strobe edge (`latch_race`) | 0.006 % | 0.005 % | 0.205 % | at most 1 % (own row) |
| Leak: charge per operation against Cl (out - sum) | 0.062 % | 0.002 % | 0.248 % | at most 10 % (own row) |
| Leak: resting level at code 1 and code 3 | 1.35, 5.06 mV | 0.49, 1.96 mV | 1.67, 5.17 mV | at most 5 and 25 mV (own rows) |
| Mean spike interval, model against transistors, 20-spike train | 0.00 % | not measured (open) | 0.00 % | at most 2 % |
| Spikes of that train with other accepted events on the model | 0 | not measured (open) | 0 | none (own row) |
| Largest difference of the fire times, model against transistors | 0.148 us | not measured (open) | 0.132 us | at most 1 us (own row) |

The `model_leak` bench at tt (leak code 1, five spikes; its train ran at a
truncation tolerance of 6 after stopping at 7): the leak took 21.2 % of each
spike's charge on the model, the mean interval agrees to 0.00 % (393 us on
both), every spike takes the same packets, the fire times differ by at most
0.014 us, and the level of `out` before each push differs by at most
1.02 mV (own rows at most 2 %, none, 1 us and 2 mV).

The open items of `signoff/pending` are the crossing at ff, 70 C and 1.08 V,
the drawn column of the next issue, and the three rows of the `model` bench
at slow_cold, where the column's train stops in ngspice (design notes).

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
`vmem` resistor, and `vmem` itself must carry the 2 pF pad and never be
left open.

## Current into sum and charge per spike

The current into `sum` is the column's leak rate. The `leak` bench holds the
integrator output at 0.6, 0.725 and 0.85 V with the reset switch open and no
events, and sums the dc currents of the devices on the node. The figures
below are for 0.6 V on the extracted core with the bias at 150 nA (`signoff
sim signoff/iguron.toml leak --corner tt,slow_cold,fast_hot`), and the other
two levels differ by at most 0.01 pA. Current into the node is positive and lowers the integrator
output.

| Current into `sum` | tt | slow_cold | fast_hot |
|---|---|---|---|
| Input pair gates (`inn`) | -1.61 pA | -0.59 pA | -4.15 pA |
| Reset switch | +0.17 pA | +0.02 pA | +2.27 pA |
| Leak cell, S1 | -0.015 pA | -0.003 pA | -0.099 pA |
| Excitatory synapse, top-plate switches | +0.11 pA | +0.01 pA | +1.52 pA |
| Inhibitory synapse, top-plate switches | +0.11 pA | +0.01 pA | +1.52 pA |
| Net | -1.24 pA | -0.54 pA | +1.06 pA |

At fast_hot with the low supply (1.08 V), a crossing outside the sign-off
corners, the net current is -3.36 pA, beyond the 2 pA of the own row, after
three recorded attempts (records of runs, open item `crossings`).

The `packet` bench delivers single events of weight 1, 2, 4, 8 and 15 on each
port, 10 us apart, and fits a straight line to the charge of each event, taken
as Cint times the step of the integrator output less the drift of empty
windows. Charge is counted in the port's own direction.

| Single events | tt | slow_cold | fast_hot |
|---|---|---|---|
| Excitatory slope, per weight unit | 2.512 fC | 2.754 fC | 2.271 fC |
| Excitatory offset, per event | -0.016 fC | -0.011 fC | -0.022 fC |
| Inhibitory slope, per weight unit | 2.505 fC | 2.742 fC | 2.269 fC |
| Inhibitory offset, per event | -0.018 fC | -0.021 fC | -0.017 fC |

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
| 24 inhibitory events of weight 15, the level where `out` rests, and the charge shared below it | `floor`, `floor_unit`, `floor_swing` |
| The leak leaf alone with `sum` and `out` held (the `leak_op` measurement), Cl and Cint from the netlist | `leak_a`, `leak_rest` (the `model_leak` bench) |
| Reset loop stepped through the 32 codes, with `cal` high and low | `reset_cal_N`, `reset_run_N`, `trip_cal` (midway between the two codes where `fire` changes) |
| DC sweep of `vreset` through `vth` with `cal` low | `trip_run` |
| Steps of `out` from 10 mV below the trip to 0.5, 2.5, 10 and 30 mV above, and a fall to 0.6 V | `overdrive_N`, `delay_N`, `fall_delay` |

The bench then runs one event train on the column, with the controller
through d_cosim, and on the model in Icarus (`benches/model_train.sv`). Both
read the list `benches/model_train.txt`, which `benches/model_train.tcl`
writes from a fixed seed. It holds 300 strobes 5 us apart, each rising
0.5 us after a clock edge from 150.5 us, just after the first falling edge
after the calibration reset, so that every trip has at least 4.5 us to the
falling edge that samples it. Eleven strobes in twelve are excitatory with
weights 12 to 15, and the others inhibitory with weights 4 to 12. The mean
interval is the time from the end of the calibration reset to the 20th
spike, divided by 20, with the spike times of the controller's output. The
column stops 40 us after the model's 20th spike: a 20th spike on the
transistors later than that would put the mean interval more than 2 % off,
so the bench then fails on its count. A train of the column that stops
with "Timestep too small" at a truncation tolerance of 7 runs once more at
6, and the bench prints the tolerance of the train it measured
(`train_tolerance`). At slow_cold the train stops at every tolerance tried
from 7 down to 1, at a trip inside a strobe or 100 ns after a clock edge,
where d_cosim's outputs change, so the model rows are open there (design
notes, `signoff/pending`).

The model's leak follows the leak cell: at each operation
`out = v_rest + a (out - v_rest)`, with `a = Cint/(Cint + Cl)` from the
netlist and the resting offset `v_rest` from the charge that a run of the
leaf alone leaves on `sum` (the `leak_op` measurement), at the bench's
corner. The refractory count and the loaded trim come from the controller's
own RTL. The `model_leak` bench (`tclsh benches/model.tcl leak`, at tt) runs
a clock-locked sparse train at leak code 1 on the calibrated column and on
the model, to five spikes: each cycle raises `out` by six weight-15 strobes
to about 0.22 V above the reset level, holds it there with four weight-10
strobes 85 us apart, in which the leak takes about 2 mV an operation, and
pushes it over the trip with a weight-15 strobe. The bench prints the share
of each spike's charge that the leak took (it fails below 20 %), the mean
interval, packets and fire times as the `model` bench, and the rise of
`out` just before each push on both sides (row `model_leak_level`).

| Figure | tt | slow_cold | fast_hot | Specification |
|---|---|---|---|---|
| Mean spike interval, model against transistors | 0.00 % | not measured (open) | 0.00 % | at most 2 % |
| Mean spike interval | 57.75 us | | 57.75 us | |
| Accepted events per spike, model against transistors | equal at every spike | | equal at every spike | |
| Largest difference of the fire times, model less transistors | -0.148 us | | -0.132 us | at most 1 us, magnitude (own row) |
| Calibrated code, column and model | 15, 15 | | 15, 15 | |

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
figures come from `signoff sim signoff/iguron.toml model --corner tt` and
`--corner fast_hot` on this revision's circuits and train (the train at a
truncation tolerance of 7 at both), on the extracted core with every other
block as a schematic; slow_cold is open (above). Some of the
parameters:

| Parameter | tt | slow_cold | fast_hot |
|---|---|---|---|
| `exc_1`, `exc_15` | 2.388, 35.90 mV | | 2.365, 35.71 mV |
| `inh_1`, `inh_15` | 2.378, 35.79 mV | | 2.379, 35.68 mV |
| `leak` from the dc currents (negative where `out` rises) | -1.18 V/s | | 1.11 V/s |
| `leak` of the train's model, drift of the idle window | -2.72 V/s | | -1.39 V/s |
| `floor`, where `out` rests | 0.005 mV | | 0.060 mV |
| `trip_cal`, `trip_run` | 0.59983, 0.84980 V | | 0.59978, 0.84984 V |
| `delay_1` to `delay_4` (0.5 to 30 mV) | 1.96, 1.11, 0.64, 0.43 us | | 2.09, 1.20, 0.69, 0.45 us |
| `fall_delay` | 0.38 us | | 0.39 us |
| `packet_delay` | 0.125 us | | 0.153 us |
| `release_step` | 0.22 uV | | 39.6 uV |

## Controller

The controller (`rtl/controller.sv`) is synchronous to `clk` and uses both of
its edges. `en` clears every register asynchronously, and its release passes
a two-flop synchroniser before the calibration moves.

| Register | Bits | Edge | Value while `en` is low |
|---|---|---|---|
| enable_sync | 2 | rising | 00 |
| leak_rate, refractory, trim_load, trim_in held | 2, 2, 1, 5 | rising, first two edges after `en` | 0 |
| phase | 2 | rising | SETTLE |
| trial | 5 | rising | 10000 |
| trim | 5 | rising | 10000 |
| repeated, done, running | 1 each | rising | 0 |
| decision | 1 | falling | 0 |
| spike, held | 1 each | falling | 0 |
| hold_count | 3 | falling | 0 |
| period_count | 2 | falling | 0 |
| leak_rise | 1 | falling | 0 |
| leak_fall | 1 | rising | 0 |

| Output | While `en` is low | In operation |
|---|---|---|
| rst | 1 | `~running \| held` |
| cal | 1 | `~done` |
| trim[4:0], trim_code[4:0] | 10000 | calibrated or loaded code |
| accept | 0 | `running & ~fire & ~rst` |
| spike | 0 | one period per trip |
| leak | 0 | low half of a period after a low `fire` sample, at the rate of `leak_rate` |
| done | 0 | 1 |

Rising edges are counted from the first one after `en` rises. Edges 1 and 2
pass the synchroniser and take the configuration, and edge 3 ends SETTLE,
one clock, as `ibias` has flowed for 50 us before `en` and the trim DAC has
held code 10000 since. The first trial (10000) is sampled at the falling
edge after edge 3, and edges 4 to 7 set the next trial bits from the top.
`fire` is sampled at the falling edge that follows each trial, 5 us after
it, and a high sample clears the trial bit at the next rising edge. `done`
rises and `cal` falls at edge 8, and `rst` falls at edge 9. A search that
ends at code 0 or 31 runs once more on edges 8 to 12, so that `done` rises at
edge 13 and `rst` falls at edge 14. Calibration is thus done 70 to 80 us
after `en` rises, or 120 to 130 us when the search repeats. With `trim_load`
high the search is skipped: `trim` takes `trim_in` and `done` rises at edge
3, and `rst` falls at edge 4, so `cal`, `done` and `rst` keep their order.

In operation a high sample of `fire` at a falling edge raises `spike` for one
period and holds `rst` high for 1, 2, 4 or 8 periods (`refractory` 0 to 3),
from that falling edge to a later one. Strobes from the trip until `rst`
falls are not accepted (dead time of 10 to 20 us at code 0, plus 10 us for
each further period). A leak operation is the low half of a clock period: it
starts at a falling edge whose `fire` sample is low, at every, every second
or every fourth falling edge counted from the end of the reset, and never
while `rst` or `cal` is high. `leak` is the exclusive-or of a register
toggled at that falling edge and a copy taken at the next rising edge, so
that it changes once per edge and no gate sees the clock.

The testbench `benches/controller_tb.sv` runs the real-number model with the
controller through calibrations at known offsets, both range ends with the
repeated search, `fire` forced high or low, spikes with the dead time (with
the trip after a strobe that follows a rising edge and after one that
follows a falling edge), and `en` falling in the search and in a spike
reset. `spike` is checked low through every calibration. Its expected values come
from the search rule written out in the testbench. It also runs every leak
code (the `leak` pulses counted against the clock, one operation checked
against the model's leak equation, none in reset or calibration), every
refractory count (the periods of `rst` and the strobes lost in them),
loaded trim codes (`trim_code` equal to `trim_in`, no search, `cal`, `done`
and `rst` in order), a configuration changed while `en` is high (ignored
until the next enable) and one changed between the first two rising edges
(taken), and `fire` held at a range end, for which it prints the time from
`en` to `done` (row `calibration_time_repeat`). The reset test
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
| Failed checks of the controller testbench | 0 of 1200 | at most 0 |
| Output bits unknown or wrong after reset | 0 of 32 (16 in each phase) | at most 0 |
| Time from `en` to `done` with `fire` held at a range end | 129.999 us | at most 130 us (own row) |
| Cells | 228 (38 registers), 3620 um2 | |
| Die | 26,280 um2 (core 15,807 um2, 23 % used) | |
| Routing DRC, antenna and unrouted nets | 0, 0, 0 | at most 0 in all |
| Worst setup slack, slow (1.08 V, 125 C) and fast (1.32 V, -40 C) | 1998.8 ns, 1999.5 ns | at least 0 |
| Worst hold slack, slow and fast | 0.299 ns, 0.126 ns | at least 0 |

## Simulation cost

An event on the whole column costs 1398 Newton iterations and 232.6 time
points on the extracted core at tt (`event_cost` bench, `make cost`), and
5.5 CPU-seconds on a loaded machine, against 1163 iterations, 209.2 points
and 4.5 CPU-seconds for the revision before this issue's changes (first
synapse latch), run at the same time. The
non-overlapping latch with its keeper adds serial gate transitions at each
strobe edge (design notes). A CI run (`.ci/run` on a fresh clone, 8 cores, empty HOME) of the
commit before this one's pending keys, with the same circuits and benches,
took 58.4 minutes of wall time and 304 CPU-minutes for `make check` up to
the verdict of `signoff run signoff/iguron.toml`. The model bench is the
slowest, about 30 to 40 minutes of wall time a corner; at slow_cold and in
`model_leak` it runs its train twice (the retry at a tolerance of 6).
The CI run of the commit with those keys took 56.0 minutes (`.ci/run`
prints 3358 s) and 294 CPU-minutes, and ended SIGNOFF OPEN on
`signoff/iguron.toml` (only the model rows at slow_cold open) and SIGNOFF
PASS on `signoff/integrator.toml`.

The plan budgets the first step of the next phase at 180 CPU-minutes of CI
and the `model_leak` bench at 5 CPU-minutes. Neither is met. For the leak
to take 20 % of a spike's charge at code 1, a spike needs at least 24 leak
operations (about 2.1 mV an operation at 0.22 V above the reset level, the
highest level that stays clear of the trip), and at least seven weight-15
strobes reach that level. Five spikes thus need at least 155 operations and
strobes, each costing about as much as an event, about 13 CPU-minutes at
the present cost of an event. The bench's train runs 55 strobes and about
200 operations.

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
| cells | xschem leaf cells and symbols, drawn by hand: bias, opamp, trim_dac, reset_switch, comparator, synapse with its bit slice synapse_bit, leak |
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
