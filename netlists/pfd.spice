* Parametric 2:1 divider tile

* Blocks of the tile, each a netlist of its own
.include clock_buffer.spice
.include driver.spice
.include cap_cdc1.spice
.include core.spice
.include varactor_bias.spice
.include output_stage.spice

.subckt pfd CLK VDD VDCIN VDDO VSS TRIM0 TRIM1 TRIM2 OUT
Xbuffer CLK VG VDD VSS clock_buffer
Xdriver VG DRV VDCIN VSS driver
Xcdc1 DRV CIN cap_cdc1
Xcore CIN CORE VARG VVAR TRIM0 TRIM1 TRIM2 VSS core
Xbias VVAR VDD VSS varactor_bias
Xoutput VARG OUT VDD VDDO VSS output_stage
.ends pfd
