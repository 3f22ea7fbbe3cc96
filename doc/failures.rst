Design failures
===============

Each failure met while building the macro is kept here with its cause and its fix.

.. list-table::
   :header-rows: 1
   :widths: 20 40 40

   * - Block
     - Failure and cause
     - Fix
   * - coil model
     - ngspice's parameter parser has no ``pi``, so every derived tank parameter was undefined and the deck stopped.
     - The constant is given as its own parameter.
   * - ppfm_ctrl in d_cosim
     - The controller came out of reset only at the first pol edge. Icarus sees no edge on an input that starts low, so the asynchronous reset never fired and the arms stayed unknown until the tank moved.
     - The benches pulse RST_N high for 1 ns at the start, so the reset edge is real. The macro's own power-on reset is part of the reset case S1, which is not built yet.
