* iguron analog column

.subckt neuron_open vdd vss ibias vreset vth inn sum rst cal trim4 trim3 trim2 trim1 trim0 accept leak
+ exc_ev exc_w3 exc_w2 exc_w1 exc_w0 inh_ev inh_w3 inh_w2 inh_w1 inh_w0 fire vmem
xbias ibias nb vreset vdd vss bias
xint vreset inn sum out trim4 trim3 trim2 trim1 trim0 cal nb vdd vss integrator
xrst rst out sum vdd vss reset_switch
xcmp out vth vreset cal fire nb vdd vss comparator
xexc exc_ev accept exc_w3 exc_w2 exc_w1 exc_w0 sum vreset vth vreset vdd vss synapse
xinh inh_ev accept inh_w3 inh_w2 inh_w1 inh_w0 sum vreset vreset vth vdd vss synapse
xleak leak sum out vreset vdd vss leak

* test output, kept off the loop by about 370 kohm (at least 300 kohm at bcs)
xrvmem out vmem vss rppd w=0.5u l=120u b=5
.ends

.subckt neuron vdd vss ibias vreset vth rst cal trim4 trim3 trim2 trim1 trim0 accept leak
+ exc_ev exc_w3 exc_w2 exc_w1 exc_w0 inh_ev inh_w3 inh_w2 inh_w1 inh_w0 fire vmem
xcol vdd vss ibias vreset vth sum sum rst cal trim4 trim3 trim2 trim1 trim0 accept leak
+ exc_ev exc_w3 exc_w2 exc_w1 exc_w0 inh_ev inh_w3 inh_w2 inh_w1 inh_w0 fire vmem neuron_open
.ends
