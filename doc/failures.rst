Design failures
===============

Each entry is a failure met while the design was built, with its cause and the fix that went in.

Controller and cosimulation
---------------------------

Cosimulation library named ``.so``
   vlnggen names its output after the first ``.v`` file and passes over ``.sv`` files, so it wrote a hidden
   file called ``.so``. The Makefile now links the sources into ``build/cosim`` under ``.v`` names and passes
   ``-sv``.

DAC code 0 after reset
   With ``rst_n`` low from time 0, Verilator saw no falling edge, so the registers started at zero and the DAC
   left reset at code 0 instead of mid code. The library is built with ``--x-initial-edge``.

Reset check failing near time 0
   For the first fraction of a nanosecond the bridges show the operating point's zeros, not the reset state.
   The controller bench judges the reset outputs from 0.1 us on.

Stale outputs in a second transient
   ngspice's Verilator shim keeps the last output bits in a static table that survives ``reset`` and only sends
   bits that differ from it, so a second transient started with ``reset`` and ``dac9`` low. The wrapper holds
   its output vector at zero until the first rising clock edge and sends ``reset`` and ``dac9`` inverted, so the
   zero vector is the reset state, and the include file inverts them back. Each transient must start with
   ``rst_n`` low.

Whole converter
---------------

Second conversion of a deck never started
   The first whole-converter deck changed the sensor pair with ``alter`` between transients. The controller's
   cosimulation only starts cleanly after ``reset``, and ``reset`` undoes ``alter``, so every conversion after
   the first never began. The sensor pair and the trim are now parameters, changed with ``alterparam`` before
   ``reset``.

Operating point failing in mismatch samples
   Fourteen of the thirty offset samples, and the drift run at ff and -20 C, stopped with "timestep too small"
   at the operating point, because the dynamic latches have no unique DC state once mismatch is drawn. Every
   conversion transient now starts from power-up with all nodes at 0 V (``uic``), while ``rst_n`` holds the
   controller and the analog blocks in reset.

Excitation and DAC
------------------

Trim acting the wrong way
   The first trim arrangement lowered the code for a positive trim. The inverted trim plates were swapped, which
   also removed the need for an extra reset state.

Sense node leaking at ff_hot
   A single reset switch let the sense-node difference drift by 0.40 LSB over a conversion at ff_hot. A longer
   channel makes it worse in this PDK (0.29 nA at 0.13 um against 4 nA at 0.7 um, at ff and 85 C), so each reset
   switch is now a pair of minimum devices in series whose middle node is pulled to avdd once reset is low. The
   drift is now 0.03 LSB.

LSB-node kick on full-scale steps
   A full-scale code step kicked a bridge LSB node to 1.215 V and -10 mV, because the weak drivers of the 32 and
   64 unit trim groups let their plates move. Those drivers were widened to 4 um and 1 um, which holds the node
   between -1.5 mV and 1.15 V.

Sense-node level at ff_hot
   The reset states of the LSB and trim plates first added 63 units of common-mode charge, which put the sense
   nodes at 0.316 V at ff_hot, above the 0.3 V budget. The MSB reset states were chosen again to null that
   charge, which gives 0.298 V.
