# Sign-off corners of the block: kit Liberty and OpenRCX rule file per corner, both relative to
# $PDK_ROOT (spec/yokecells.yaml `corners`; tests/test_spec.py checks the pairing). Our own
# Liberty for a corner is build/lib/yokecells__<corner>.lib.
set yoke_corners {
  tt_025C_1v80 {
    lib sky130A/libs.ref/sky130_fd_sc_hd/lib/sky130_fd_sc_hd__tt_025C_1v80.lib
    rcx sky130A/libs.tech/openlane/rules.openrcx.sky130A.nom.calibre
  }
  ss_100C_1v60 {
    lib sky130A/libs.ref/sky130_fd_sc_hd/lib/sky130_fd_sc_hd__ss_100C_1v60.lib
    rcx sky130A/libs.tech/openlane/rules.openrcx.sky130A.max.calibre
  }
}
