* oliro top level, hand written above the xschem leaves

* the loop-gain bench opens the LDO loop between the rail (RETURN) and the
* divider's top (SENSE); every other user takes oliro, which ties them. The
* zero source keeps the rail's own name inside the core.
.subckt oliro_open VDDA VSS EN RANGE VTUNE VREF IBIAS CLK_OUT RETURN SENSE
xbias VDDA VSS EN IBIAS NBIAS oliro_bias
xldo VDDA VSS EN HOLD VREF NBIAS VRING SENSE VGOOD oliro_ldo
vreturn VRING RETURN 0
xkick VDDA VSS EN VREF VGOOD NBIAS HOLD oliro_kick
xtune VDDA VRING VSS EN RANGE VTUNE NBIAS HOLD PD SB oliro_tune
xring VRING VSS PD SB HOLD P1 N1 P2 N2 P3 N3 P4 N4 oliro_ring
xd2s VDDA VRING VSS EN HOLD P4 N4 CLK_OUT oliro_d2s
.ends oliro_open

.subckt oliro VDDA VSS EN RANGE VTUNE VREF IBIAS CLK_OUT
xcore VDDA VSS EN RANGE VTUNE VREF IBIAS CLK_OUT SENSE SENSE oliro_open
.ends oliro
