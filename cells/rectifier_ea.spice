* rectifier_ea: the rectifier of cells/rectifier.spice with each side's offset
* controls as nets of their own. layout/rectifier.tcl places the block from it,
* so that both sides are one cell adiode with a port for each control, and ties
* the controls in the block's top cell as the subckt rectifier does. drawn
* with VARIANT=ea, the controls are pins, for the ceiling study
* (study/ceiling/README.md).
.subckt rectifier_ea vac1 vac2 vdc vctl gnd v_ea_off1 v_ea_on1 s_off1 s_on1 s_block1 v_ea_off2 v_ea_on2 s_off2 s_on2 s_block2
Xpower vac1 vac2 vdc gn1 gn2 gnd power_stage
Xdiode1 vac1 gn1 vbp vdc vctl gnd v_ea_off1 v_ea_on1 s_off1 s_on1 s_block1 adiode
Xdiode2 vac2 gn2 vbp vdc vctl gnd v_ea_off2 v_ea_on2 s_off2 s_on2 s_block2 adiode
Xbias vbp vctl gnd hold bias
.ends rectifier_ea
