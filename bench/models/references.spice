* supplies, references and bias current of the column benches

* supplies
vdd vdd 0 {vdd}
vddd vddd 0 {vddd}

* references through their source resistance
vvcol vcol_src 0 0.35
rvcol vcol_src vcol 1k
vvcolp vcolp_src 0 0.35
rvcolp vcolp_src vcolp 1k
vvtop vtop_src 0 0.8
rvtop vtop_src vtop 1k
vvrst vrst_src 0 {vdd-0.50}
rvrst vrst_src vrst 1k

* bias current from a PMOS mirror
vbias_meter vdd vdd_bias 0
ibias_ref bias_gate 0 1u
xbias_diode bias_gate bias_gate vdd_bias vdd_bias sg13_lv_pmos w=2u l=2u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
xbias_out ibias bias_gate vdd_bias vdd_bias sg13_lv_pmos w=2u l=2u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
