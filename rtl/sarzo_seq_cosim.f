# sequencer for d_cosim, with 1 ns copies of the kit's functional cell models (see Makefile)
+define+FUNCTIONAL
+define+UNIT_DELAY=
rtl/sarzo_seq.sv
-l build/rtl/kit/primitives.v
-l build/rtl/kit/sky130_fd_sc_hd.v
