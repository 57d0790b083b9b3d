.lib $PDK_ROOT/sky130A/libs.tech/combined/sky130.lib.spice ss
.param supply=1.60
.temp -40
