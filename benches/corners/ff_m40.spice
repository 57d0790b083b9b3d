.lib $PDK_ROOT/sky130A/libs.tech/combined/sky130.lib.spice ff
.param supply=1.95
.temp -40
