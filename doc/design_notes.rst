Design notes
============

Each entry is a failure met while building the first cut, with its cause and the fix.

Wake sequencer
--------------

ready unknown in the RTL run
   The testbench declared rst_n with an initial value of 0, so no falling edge ever reached the asynchronous reset and ready stayed unknown. The testbench now drives rst_n from x to 0 at time zero.

False unknowns at gate level
   Icarus 13 reported ``$isunknown`` true on a concatenation of gate-level outputs whose bits were all known. The check uses the reduction ``^{pd, ready, clk_out} === 1'bx`` instead.

Zero-width pulse at time zero
   clk_out moving from x to 0 at time zero was measured as a pulse of 0 ns. The pulse-width check starts at the first real rise.

pd restart missed by the first testbench
   With ready left out of the pd hold, en falling between the fourth rise and the fourth fall of osc gave a pd pulse that restarted the core without cutting a clk_out pulse, and the first testbench passed. A sequence that disables before the first clk_out, and a count of pd rises, now catch it.

Unconnected Q_N
   dfflibmap chose sg13g2_dfrbp_1, whose Q_N output stays open, and the SPICE converter refuses an open pin. The synthesis script keeps dfrbp and scan flops out, so sg13g2_dfrbpq_1 is used.

Deprecated read_slang option
   ``read_slang --extern-modules`` is deprecated and has no effect. It was dropped, and ``read_liberty -lib`` supplies the clock gate as a black box.

Two threads in a scratch ngspice run
   A scratch run used two threads until ``set num_threads=1`` was placed in its start-up file. Every run of the project sets it.
