Recorded runs
=============

These runs are kept outside CI because they are long or serve the datasheet
only. Each is repeated by the make target named in its heading, which calls
``signoff sim`` on the configuration in ``signoff/``. All figures are from the
schematic at the tt corner, without mismatch.

Long inhibitory burst (make inhibit)
------------------------------------

The column, released from reset with code 16 and every event accepted,
receives 67 inhibitory events of weight 15 (1005 units) 4 us apart, and then
excitatory events of weight 15 until it trips.

.. list-table::
   :header-rows: 1

   * - Figure
     - Value
   * - Excitatory units to the trip
     - 420
   * - Lowest value of the integrator output, a dip below vss as packets arrive
     - -0.061 V
   * - Highest level of ``sum``
     - 0.828 V

The figures above are from the first cut. With the synapse of the design
notes (Cost of a simulated event) the run at tt stopped at 344.0 us with
"timestep too small", at the rise of the seventeenth excitatory strobe, and it
has no figures yet. A version of that synapse without the ``lock`` line gave
420 units, -0.060 V and 0.828 V.

The integrator output steps by 37.6 mV per event down to about 0.04 V, and
then sits at vss. From there on each inhibitory packet raises ``sum`` instead,
towards ``vth``. The excitatory events first have to bring ``sum`` back to the
virtual ground, so the trip needs 420 units, against 100 from the reset level
for a linear integrator.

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
by up to 30 %. The iterations and time points repeat from run to run.

