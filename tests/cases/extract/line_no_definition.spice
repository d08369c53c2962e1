* line_no_definition: the netlist holds no .subckt hbt_cell_l
.subckt driver rf_in rf_out vcc vbias vcasc gnd
XLin1 core_in vbias gnd inductor2 w=5e-6 s=2.1e-6 d=60.1e-6 nr_r=1 m=1
XLin2 core_in vbias gnd inductor2 w=5e-6 s=2.1e-6 d=60.1e-6 nr_r=1 m=1
XLin3 core_in vbias gnd inductor2 w=5e-6 s=2.1e-6 d=60.1e-6 nr_r=1 m=1
XRsa core_in seg_a gnd rppd w=11.1e-6 l=0.5e-6 m=1 b=0
xa1 seg_a core_out vcasc gnd hbt_cell_l
xa2 seg_a core_out vcasc gnd hbt_cell_l
XRsb core_in seg_b gnd rppd w=11.1e-6 l=0.5e-6 m=1 b=0
xb1 seg_b core_out vcasc gnd hbt_cell_l
xb2 seg_b core_out vcasc gnd hbt_cell_l
XRsc core_in seg_c gnd rppd w=11.1e-6 l=0.5e-6 m=1 b=0
xc1 seg_c core_out vcasc gnd hbt_cell_l
xc2 seg_c core_out vcasc gnd hbt_cell_l
XLout1 core_out vcc gnd inductor2 w=10e-6 s=2.1e-6 d=124.3e-6 nr_r=1 m=1
XLout2 core_out vcc gnd inductor2 w=10e-6 s=2.1e-6 d=124.3e-6 nr_r=1 m=1
XLout3 core_out vcc gnd inductor2 w=10e-6 s=2.1e-6 d=124.3e-6 nr_r=1 m=1
.ends
