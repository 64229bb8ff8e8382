* oliro top level, hand written above the xschem leaves: the leaves alone,
* with the LDO's divider top on the rail VRING that it regulates
.subckt oliro VDDA VSS EN RANGE VTUNE VREF IBIAS CLK_OUT
xbias VDDA VSS EN IBIAS NBIAS oliro_bias
xldo VDDA VSS EN HOLD VREF NBIAS VRING VRING VGOOD oliro_ldo
xkick VDDA VSS EN VREF VGOOD NBIAS HOLD oliro_kick
xtune VDDA VRING VSS EN RANGE VTUNE NBIAS HOLD PD SB oliro_tune
xring VRING VSS PD SB HOLD P1 N1 P2 N2 P3 N3 P4 N4 oliro_ring
xd2s VDDA VRING VSS EN HOLD P4 N4 CLK_OUT oliro_d2s
.ends oliro
