Recorded runs
=============

These runs are kept outside CI because they are long or serve the datasheet
only. Each is repeated by the make target named in its heading, which calls
``signoff sim`` on the configuration in ``signoff/``. All figures are from the
schematic at the tt corner, without mismatch, and were recorded before the
core was drawn. The targets now simulate the extracted core.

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
