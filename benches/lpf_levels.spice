.include build/stdcells.spice
.include build/lpf_ctrl.spice
.include spice/lpf_core.spice
.include spice/lpf_top.spice
.include benches/lpf_fixture.spice
