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
     - The benches start RST_N high and pull it low at 20 ns, so the reset edge is real. A 1 ns pulse at the very start made ngspice reject a time step across the edge, which the Icarus process cannot follow back ("time reversal"). The macro's own power-on reset is part of the reset case S1, which is not built yet.
   * - whole receiver
     - The operating point with ``.ic`` on the two rails failed in gmin stepping, with every node NaN.
     - The bench holds the rails through 0.1 Ohm for the operating point only and releases them within 10 ps.
   * - whole receiver
     - Runs stopped with "timestep too small" in the isolbox diode of MN's well. The diode's internal node behind its 500 kOhm series resistance carries only picoamperes.
     - abstol of 0.1 nA and vntol of 10 uV. The bias currents are 0.5 uA and more, so the looser current tolerance costs no accuracy that the rows can see.
   * - whole receiver
     - A whole-receiver run took about 50 s of CPU per simulated microsecond. The internal step was capped at the 0.5 ns print step, and ngspice cuts the truncation tolerance to 1 when XSPICE devices are present.
     - The maximum step is set to 2 ns, xtrtol to 7, and reltol to 1e-3.
   * - bias_core
     - Every unit device of the trim and mirror arrays was its own instance (156 devices), which made the bias core the costliest block of every whole-receiver step.
     - Each group of identical parallel units is one instance with the summed width and its finger count, so each leg and each output keeps its own area-scaled mismatch draw (46 devices).
