iguron bias start-up from ibias and its response to a step of ibias
.include spice/neuron.spice
.include benches/reset_loop.inc
vhold hold_level 0 0

* ibias arrives at 20 us. Until then ioff takes the current of iib back, so
* only the 1 gohm of rib feeds the pin. At 150 us istep adds 10 % to ibias.
vsup vdd 0 {vdd}
ioff ibias 0 pwl(0 100n 20u 100n 21u 0)
istep vdd ibias pwl(0 0 150u 0 150.1u 10n)
vvr vreset_source 0 0.6
rvr vreset_source vreset 1k
vjoin inn sum dc 0

.control
set num_threads=1
save xdut.nb ibias
tran 20n 250u 0 200n
set wr_singlescale
set wr_vecnames
let nb = v(xdut.nb)
let pin = v(ibias)
wrdata bias_start.dat nb pin
.endc
.end
