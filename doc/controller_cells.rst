.. Made by measure/crossed.py --kind cells from the runs' output (make controller_cells).

==============================================
ermtrack sleep and quiescent, controller cells
==============================================

The sign-off's ``sleep`` and ``quiescent`` decks were run with ``signoff
sim`` with the controller as the Yosys netlist of ``rtl/etm_ctrl.sv`` on
sky130_fd_sc_hd cells at transistor level (``spice/etm_top_cells.spice``)
in place of the cosimulated controller, so that their figures hold the
cells' leakage and clock load. The stage and drivers are their extracted
layouts and the other blocks are schematic. A run that does not finish
within its time-out gives no figure. These runs are not part of the
sign-off, which cosimulates the controller.

.. list-table::
   :header-rows: 1
   :widths: 14 18 68

   * - Bench
     - Corner
     - Output
   * - ``quiescent_cells``
     - tt
     - quiescent tt: ngspice had not finished after 60 minutes (patience = 3 triples every time-out); see build/signoff/cells_quiescent/spec/quiescent/tt/run.log

       row quiescent, not measured: 1 of 1 runs gave no value: at tt, ngspice had not finished after 60 minutes (patience = 3 triples every time-out); see build/signoff/cells_quiescent/spec/quiescent/tt/run.log

       CPU time 3616.62 s user and 6.78 s system, 3672.60 s wall
   * - ``sleep_cells``
     - tt
     - sleep tt: ngspice had not finished after 60 minutes (patience = 3 triples every time-out); see build/signoff/cells_sleep/spec/sleep/tt/run.log

       row power_down, not measured: 1 of 1 runs gave no value: at tt, ngspice had not finished after 60 minutes (patience = 3 triples every time-out); see build/signoff/cells_sleep/spec/sleep/tt/run.log

       CPU time 3616.05 s user and 7.96 s system, 3676.28 s wall
