Latch bench
===========

The latch bench finds the trip point of ``latch_test``, the input difference INP - INN at which the StrongARM latch changes its decision. A positive trip point means that INP must be above INN by that much for LP to fall first. The bench runs on any netlist that defines ``latch_test`` with the ports INP, INN, LP, LN, DIP, DIN, CK, VDD and VSS in that order, so you can give it the extracted netlist from the sign-off or the schematic in ``netlist/``.

Each decision is one short transient from reset. The latch starts from its operating point with CK low, CK rises once, and the decision is read from LP against LN 5 ns after the edge starts.

.. list-table::
   :header-rows: 1
   :widths: 20 60

   * - Testbench element
     - Value
   * - VDD
     - 3.3 V
   * - INP and INN
     - vcm + vd/2 and vcm - vd/2, where vd is the difference under test
   * - CK
     - low for 10 ns, then a linear rise to 3.3 V in 350 ps
   * - Decision
     - LP falls first when V(LN) - V(LP) is positive at 15 ns. A difference of less than 1.65 V counts as a failed run.
   * - Models
     - ``cornerMOShv.lib``, section ``mos_tt``, at 27 C
   * - Solver
     - reltol 1e-4 and at most 20 ps a step, one thread

The 350 ps edge was chosen because it reproduces an earlier search of the first layout at 1.5 V (+10.45 mV). It is close to what the library's own 3.3 V inverter gives into CK (250 ps from 10 to 90 %, against 280 ps for this ramp).

Search
------

The deck ``benches/latch_trip.sp`` first checks that LN falls first at -60 mV and LP at +60 mV, so that a trip point lies inside the range. It then halves that bracket 15 times, one decision each, and prints the middle of the last bracket as ``trip_mv = <value>``. The resolution is 120 mV / 2^15, 3.7 uV. A search that cannot bracket a trip point, or whose transient fails or stays undecided, prints no ``trip_mv`` line and exits non-zero.

Running the bench
-----------------

Run the sign-off first, because it writes the extracted netlist, and then the bench:

.. code-block:: sh

   make signoff
   make latch-bench

``make latch-bench`` runs 18 searches, at most 3 at a time. It searches the extracted netlist at input common modes of 1.0, 1.5 and 2.0 V, and the schematic at the same common modes, plain and then with 0.5 fF from DIP, DIN, LP or LN to VSS. Each run prints its trip point as it ends. You can change the inputs with these variables:

.. list-table::
   :header-rows: 1
   :widths: 15 45 40

   * - Variable
     - Meaning
     - Default
   * - ``NETLIST``
     - the extracted netlist
     - ``build/signoff/comparator/netlists/latch_test.spice``
   * - ``SCHEMATIC``
     - the schematic netlist
     - ``netlist/latch_test.spice``
   * - ``BUILD``
     - the build folder. The runs and the table go to ``latch_bench`` inside it.
     - ``build``

To run one search, for example with a faster clock edge or a load on one node, call the script directly:

.. code-block:: sh

   .venv/bin/python benches/latch_bench.py trip build/signoff/comparator/netlists/latch_test.spice \
       --vcm 1.5 --build build/latch_bench/one --load DIP --ck-rise 100p

Every search has a run folder of its own. It holds a copy of the deck, ``dut.spice`` (the ``.include`` of the netlist and any load capacitor) and ``ngspice.log``. You can rerun a search by hand in that folder. ngspice must load the kit's ``.spiceinit``, which reads ``PDK``:

.. code-block:: sh

   SPICE_USERINIT_DIR=$PDK_ROOT/ihp-sg13g2/libs.tech/ngspice PDK=ihp-sg13g2 ngspice -b -D vcm=1.5 latch_trip.sp

Add ``-D ck_rise=100p`` to change the clock edge.

Results
-------

``make latch-bench`` writes ``latch_trip.csv`` to the build folder and prints the same table:

.. list-table::
   :header-rows: 1
   :widths: 25 60

   * - Column
     - Content
   * - ``netlist``
     - ``extracted`` or ``schematic``
   * - ``vcm_v``
     - input common mode in V
   * - ``load_node``, ``load_ff``
     - the node that carries the added capacitor, and its value in fF. Both are empty for a plain run.
   * - ``trip_mv``
     - the trip point in mV
   * - ``shift_mv``
     - the trip point minus that of the plain schematic at the same common mode
   * - ``sensitivity_mv_per_ff``
     - ``shift_mv`` divided by ``load_ff``

The table is written only when every search has found a trip point. A missing or unreadable netlist, a netlist without ``latch_test``, an ngspice error and a missing ``trip_mv`` line each stop the bench with a line that begins ``latch bench failed:`` and a non-zero exit.

Clock edge
----------

The README gives the latch's trip points and sensitivities. The trip point of a latch with unequal loads depends strongly on how fast CK rises, so note the edge when you compare results from another testbench. With the first layout's extracted netlist and schematic (commit 43eeade) at 1.5 V:

.. list-table::
   :header-rows: 1
   :widths: 20 30 30

   * - CK rise
     - Extracted
     - Schematic, 0.5 fF on DIP
   * - 100 ps
     - +12.06 mV
     - +13.93 mV
   * - 250 ps
     - +11.19 mV
     - +12.16 mV
   * - 350 ps
     - +10.50 mV
     - +10.97 mV
   * - 500 ps
     - +9.49 mV
     - +9.39 mV
   * - 1 ns
     - +6.93 mV
     - +5.88 mV

The device lines of the extracted netlist carry ``pre_layout=0``. It is a parameter of the kit's ``sg13_hv_nmos`` and ``sg13_hv_pmos`` subcircuits, and it reduces the gate fringe and overlap capacitance of the model, because the extraction supplies them.
