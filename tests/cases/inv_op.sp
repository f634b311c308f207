* DC operating point of an extracted inverter; filled by tests/test_netlist.py
.lib "@MODELS@" tt
.include "@NETLIST@"
.param vdd=1.8
VPWR vpwr 0 {vdd}
VGND vgnd 0 0
VIN in 0 @VIN@
X1 in vgnd vgnd vpwr vpwr out @CELL@
.control
set strict_errorhandling
op
echo "VOUT" $&v(out)
.endc
.end
