* Combined library for tests/spice_models.rs, each corner broken in its own way

* parameter file missing
.lib tt
.param MC_MM_SWITCH=0
.include continuous/parameters_fet_tt.spice
.include continuous/models_fet.spice
.endl tt

* nfet alone
.lib ss
.param MC_MM_SWITCH=0
.include continuous/models_fet.spice
.endl ss

* model card in the section
.lib sf
.param MC_MM_SWITCH=0
.model sky130_fd_pr__nfet_01v8 nmos level=54
.endl sf

* no end
.lib fs
.param MC_MM_SWITCH=0
.include continuous/models_fet.spice
