load integrator
flatten integrator_plot
load integrator_plot
select top cell
plot pnm integrator.pnm 800
quit -noprompt
