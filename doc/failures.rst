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
