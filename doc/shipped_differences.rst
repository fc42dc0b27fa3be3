Differences from the shipped Liberty
====================================

PRONG writes its libraries in the order and with the names of the shipped ASAP7 Liberty, so that a diff against a shipped cell is easy to read. Its numbers all come from its own ngspice runs. The form differs from the shipped files in the places below, each on purpose.

.. list-table::
   :header-rows: 1
   :widths: 24 34 42

   * - Item
     - Shipped library
     - PRONG
   * - Group without ``when`` on XOR2xp5
     - XOR2xp5 pins A and B carry only their two groups with ``when``.
     - Every pin with side inputs, XOR2xp5 included, also has a group without ``when`` that holds the greatest delay and transition of its states at every point. On XOR2xp5 its sense is ``non_unate``, because the states' senses differ. A tool that knows no condition then still times the slowest state.
   * - ``internal_power`` supplies
     - One group for each state and each ``related_pg_pin``, VDD and VSS apart.
     - One group for each state with ``related_pg_pin : VDD``, which holds the energy drawn from the supply less leakage and less the load's share. VSS sits at 0 V and supplies no energy.
   * - ``internal_power`` of input pins
     - Input pins carry ``rise_power`` and ``fall_power`` against their input transition, with ``when`` for the states in which the output does not switch.
     - Not written, because an input edge that does not switch the output is not measured yet. It stands in ``signoff/pending`` as ``prong:liberty:input_pin_power``.
   * - ``leakage_power``
     - One value per vector from VDD and one from VSS, with the output level in ``when``.
     - One value per vector, the power drawn from all sources at the DC operating point, with ``related_pg_pin : VDD`` and a comment that names the solver rung. A last group without ``when`` holds the mean over the vectors.
   * - Table templates
     - Named by their grid (``delay_template_7x7_x1``, ``power_template_7x7_x1``).
     - Named ``delay_template_7x7_N`` and ``energy_template_7x7_N``, one pair for each grid that a cell of the library uses.
