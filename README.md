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
slow_cold), which holds 120 weight units of net inhibition below the reset
level. Inhibition beyond that drives `vmem` towards vss and is not clipped.
The summing node then leaves `vreset`, inhibitory packets shrink and the next
excitatory packets are larger, so the count to the next spike no longer
follows 2.5 mV per weight unit. In the `inhibit` run at tt with the first cut, 1005 units of
inhibition were followed by 420 excitatory units before the spike.

## Results at typical

Every figure below comes from the schematic (transistor level, run before
the core was drawn), at the tt corner (1.2 V, 27 C), from the run named
beside it.
The runs are `signoff sim signoff/iguron.toml BENCH --corner tt`; the
threshold figures are from the run without mismatch (`--samples 0`).

| Figure | Value | Specification | Run |
|---|---|---|---|
| Loop gain in reset at low frequency | 73.8 dB | | loop |
| Loop unity-gain frequency | 823 kHz | | loop |
| Loop phase margin | 78.7 deg | at least 55 deg | loop |
| Op-amp open-loop DC gain | 73.8 dB | at least 60 dB | openloop |
| PSRR at 1 kHz, output in reset | 60.3 dB | at least 40 dB | psrr |
| Overshoot of a 10 mV step in reset | 3.64 % | | step |
| Phase margin from the overshoot | 66.5 deg | | step |
| Threshold-swing error after trim | 0.30 mV | at most 2.5 mV | threshold |
| Offset before trim (code 16) | 0.47 mV | | threshold |
| Largest trim step, input-referred | 0.99 mV | at most 1.5 mV | threshold |
| Calibration time from enable | 95 us | at most 150 us | calibrate |
| Threshold error after the calibration transient | 0.22 mV | at most 2.5 mV | calibrate |
| Charge per spike, weight-1 events (100 packets) | 0.0 % | within 3 % | charge |
| Charge to the nominal trip, with the last packet split | 99.61 packets, -0.39 % | | charge |
| Net current into `sum`, worst of three output levels | -1.00 pA | at most 2 pA (own row) | leak |
| Charge of a weight-1 excitatory event | 2.512 fC | | packet |
| Idle current, supply and bias input | 1.00 uA | at most 2.8 uA | idle |
| Spikes for four bursts of 1.2 thresholds and one of 0.6 | 4 | exactly 4 | neuron |
| Packet error at the closest strobe spacing | 0.45 % | | overlap |
| Lowest vmem reached by full weight-15 steps | 0.037 V | | floor |

The `threshold` bench holds each of the 32 codes for 5 us in a transient of
the reset loop and reads the reset level and the comparator's decision at
the end of each step. The specification asks for DC sweeps of the codes, but
the DC sweep of this loop failed to converge at some slow_cold seeds. In the
tt run without mismatch the two agree to within 3 uV.

The loop and the step give different phase margins because the reset loop is
not a second-order system. The pad load behind the `vmem` resistor adds a
slow pole-zero pair near 200 kHz, and a weight-15 packet delivered with the
shortest strobe comes out 0.4 % small for the same reason (see the design
notes).

## Results over corners and mismatch

The figures below come from the schematic, in runs of
`signoff sim signoff/iguron.toml BENCH --corner CORNER`, the threshold rows
with 20 mismatch seeds each. For the mismatch rows the worst seed is given.
Figures in italics are from the first cut, before the reset switch and the
reference switches of the synapse were resized, and have not been repeated
since.

| Figure | tt | slow_cold | fast_hot | Specification |
|---|---|---|---|---|
| Op-amp open-loop DC gain | 73.8 dB | 72.8 dB | 73.1 dB | at least 60 dB |
| Loop phase margin | 78.7 deg | 83.4 deg | 77.0 deg | at least 55 deg |
| PSRR at 1 kHz | 60.3 dB | 59.5 dB | 63.0 dB | at least 40 dB |
| Threshold-swing error, worst of 20 seeds | 0.95 mV (18 seeds) | *1.10 mV* | *0.97 mV* | at most 2.5 mV (stretch 1 mV) |
| Largest trim step, worst of 20 seeds | 1.10 mV (18 seeds) | *1.21 mV* | *1.16 mV* | at most 1.5 mV |
| Codes to the nearer end of the range, fewest | 13 (18 seeds) | *11* | *11* | at least 1 |
| Calibration time | 95 us | *95 us* | *95 us* | at most 150 us |
| Threshold error after the calibration transient | 0.22 mV | *0.37 mV* | *0.14 mV* | at most 2.5 mV |
| Charge per spike | 0.0 % | 1.0 % | 1.0 % | within 3 % |
| Spikes of the neuron train | 4 | *4* | *4* | exactly 4 |
| Packet error at the closest strobe spacing | 0.45 % | *0.45 %* | *0.25 %* | at most 1 % (own row) |
| Lowest vmem reached by full weight-15 steps | 0.037 V | *0.037 V* | *0.113 V* | at most 0.3 V (own row) |
| Net current into `sum` | -1.00 pA | -0.42 pA | +0.02 pA | at most 2 pA (own row) |

At tt two of the 20 seeds of the `threshold` bench (samples 4 and 16) give no
value, because a point of the trip sweep fails to converge. The same two
seeds fail with the first cut's reset switch, and the other 18 give the same
figures with either switch to within 0.1 uV. The bench also fails at
slow_cold without mismatch, with either switch. The stretch limit of 1 mV on
the threshold error was missed by one seed at tt and two at slow_cold in the
first cut. Rows that are still open are listed in `signoff/pending`.

## Current into sum and charge per spike

The current into `sum` is the column's leak rate. The `leak` bench holds the
integrator output at 0.6, 0.725 and 0.85 V with the reset switch open and no
events, and sums the dc currents of the devices on the node. The figures
below are for 0.6 V, and the other two levels differ by at most 0.005 pA.
Current into the node is positive and lowers the integrator output.

| Current into `sum` | tt | slow_cold | fast_hot |
|---|---|---|---|
| Input pair gates (`inn`) | -1.389 pA | -0.472 pA | -5.290 pA |
| Reset switch | +0.168 pA | +0.022 pA | +2.264 pA |
| Excitatory synapse, top-plate switches | +0.108 pA | +0.014 pA | +1.522 pA |
| Inhibitory synapse, top-plate switches | +0.108 pA | +0.014 pA | +1.522 pA |
| Net | -1.005 pA | -0.422 pA | +0.019 pA |

The `packet` bench delivers single events of weight 1, 2, 4, 8 and 15 on each
port, 10 us apart, and fits a straight line to the charge of each event, taken
as cint times the step of the integrator output less the drift of empty
windows. Charge is counted in the port's own direction.

| Single events | tt | slow_cold | fast_hot |
|---|---|---|---|
| Unit capacitor times 0.25 V | 2.502 fC | 2.741 fC | 2.262 fC |
| Excitatory weight 1 | 2.512 fC | 2.753 fC | 2.268 fC |
| Excitatory slope, per weight unit | 2.515 fC | 2.756 fC | 2.269 fC |
| Excitatory offset, per event | -0.019 fC | -0.015 fC | -0.012 fC |
| Inhibitory weight 1 | 2.491 fC | 2.733 fC | 2.253 fC |
| Inhibitory slope, per weight unit | 2.507 fC | 2.747 fC | 2.263 fC |
| Inhibitory offset, per event | -0.025 fC | -0.032 fC | -0.010 fC |

The `charge` bench counts the weight-1 events accepted from the end of the
calibration reset to the first trip, and refers them to the corner's cint as
evaluated from the simulated netlist (100 cap_cmim units between `sum` and
`out` on the schematic). It also splits the last packet at the nominal trip
level, the reset level plus `vth - vreset`, which leaves the threshold-swing
error out of that figure.

| Charge per spike | tt | slow_cold | fast_hot |
|---|---|---|---|
| Weight-1 events per spike | 100 | 101 | 101 |
| Charge per spike against cint times 0.25 V | 0.0 % | 1.0 % | 1.0 % |
| Charge to the nominal trip | 99.61 packets | 100.40 packets | 99.99 packets |
| Cint | 1000.6 fF | 1096.5 fF | 904.7 fF |

A transient of the column drifts at a rate that differs from its dc leakage
by 1.3 to 3.3 pA, in a direction that depends on the corner, because ngspice
rounds the currents in the 55 mOhm plate resistors of the kit's cap_cmim. Over a window of 430 us this moves the charge-per-spike
figures by up to about 0.6 % at fast_hot (see the design notes).

## Drawn core

The integrator core (op-amp with Cc and Rz, trim DAC with its half unit,
Cint) is drawn by the Magic script `layout/integrator.tcl`, which places the
kit's device generators and draws the wiring. `make layout` writes
`build/layout/integrator.gds`, and `signoff/integrator.toml` judges it with
the kit's DRC deck, LVS against the schematic and the open-loop gain of the
core alone. Every bench of `signoff/iguron.toml` simulates the core's
capacitance-only extraction, while the other blocks are still schematics.
`doc/integrator_layout.png` is drawn by `make png`.

The trim DAC is on the left, with its 31 unit strings and the two halves of
the half unit as 33 rows of one string each, dummy rows at both ends and the
bit channels (inverters and steering pairs) above. Each bit's rows lie
symmetrically about the centre row, which holds bit 0. The load quad, the
input quad and a row with the tail and the sink are in the centre, above
Cint, and M6 sits beside the load in the same well. Cint is 10 by 10 units in
a ring of dummy units, with `sum` leaving on TopMetal2 at the bottom edge.
Cc is at the bottom right and Rz, nine straight rppd segments of 57.78 um in
series, in a column on the right. The other ports are on the top edge.

| Figure | Value | Run |
|---|---|---|
| Cell size | 118.7 um by 93.5 um (11,098 um2) | lvs in `signoff run signoff/integrator.toml` |
| DRC, kit deck | no violation | drc, same run |
| LVS | 279 devices and 13 ports match | lvs, same run |
| Extracted wiring capacitance | 711 fF | pex, same run |
| Wiring between `sum` and `out` beyond the 100 units | 48.9 fF | `signoff extract signoff/integrator.toml` |
| Core open-loop DC gain, tt, slow_cold, fast_hot | 73.98, 72.98, 73.30 dB (at least 60 dB) | openloop, same run |
| Loop phase margin at tt | 70.7 deg (78.3 deg on the schematic) | `signoff sim signoff/iguron.toml loop --corner tt` |
| Loop unity-gain frequency at tt | 740 kHz (796 kHz on the schematic) | same |
| Op-amp open-loop DC gain at tt | 73.98 dB (73.97 dB on the schematic) | `signoff sim signoff/iguron.toml openloop --corner tt` |

The schematic figures in this table are from the schematic as it now is,
without wire loads and with Rz in segments, so they differ a little from the
first cut's 78.7 degrees and 73.7 dB. The core is larger than the plan's
90 by 80 um, mostly because of the 100 Cint units with their ring, the
99 unit devices of the DAC and the 54 um wide input quad with its dummies.
The kit rules that the specification asks to be measured by an own script
(LU.b and the wide-metal spacing) have no such script yet.

The figures over corners predate the synapse and the controller boundary
described in the design notes (Cost of a simulated event), and have not been
run again since. At typical, the previous table holds figures run after that
change, except those of the loop, openloop, psrr and step runs, whose circuit
holds the synapses at rest only and was not run again.

## Use

```
make sim      # the column's main job: the neuron bench at typical
make check    # everything that CI runs
```

`make` builds the xschem netlists, the controller for d_cosim and the layout
of the core. `make png` redraws the layout picture. `make test`
runs the tcltest suite of the measurement code. `make inhibit`,
`make step` and `make cost` repeat runs kept outside CI, whose results are in
`doc/records.rst`.

The sign-off is made by `signoff`, a tool that the project needs and does not
contain (`signoff help`). The last line of `signoff run` is its verdict, and
only SIGNOFF PASS is signed off. Until then every unmet row and every part
not yet built stands in `signoff/pending`, which `make check` prints.

## Layout of the sources

| Folder | Contents |
|---|---|
| cells | xschem leaf cells and symbols: bias, opamp, trim_dac, reset_switch, comparator, synapse |
| spice | integrator, neuron and iguron levels |
| layout | Magic script of the drawn core and of its picture |
| rtl | controller in SystemVerilog and its d_cosim wrapper |
| benches | ngspice decks and their Tcl measurement scripts |
| tcl | measurement procedures |
| tests | tcltest suite and its cases |
| signoff | configuration, locked limits and the pending list |
| doc | design review, design notes and recorded runs |
