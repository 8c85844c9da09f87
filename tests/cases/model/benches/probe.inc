* probe.inc  write_deck fixture include
.model probe_vvp d_cosim simulation="ivlng" sim_args=["$ROOT/build/rtl/probe.vvp"]
