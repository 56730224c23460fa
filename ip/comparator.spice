* comparator: StrongARM latch with an SR latch behind it
.subckt comparator VDD VSS INP INN CLK OUT

* tail
* 0.3u/2u: weak on purpose, so the pair stays near threshold until the latch fires and kicks its inputs less
xtail tail CLK VSS VSS sg13_lv_nmos w=0.3u l=2u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u
* Park the tail at VDD while CLK is low. A floating tail follows the inputs when the sampler
* tracks and then leaks back, pulling both hold nodes down by 2 mV over 2 us at fast.
* 0.5u/0.13u: it only holds the node, and the weak tail pulls it down in about 3 ns at slow
xpark tail CLK VDD VDD sg13_lv_pmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u

* input pair
* 16u/1u: 1.4 mV sigma of Vt difference, most of the offset budget
xinp drain_p INP tail VSS sg13_lv_nmos w=16u l=1u ng=4 as=4.24p ad=3.04p ps=26.12u pd=17.52u
xinn drain_n INN tail VSS sg13_lv_nmos w=16u l=1u ng=4 as=4.24p ad=3.04p ps=26.12u pd=17.52u

* cross-coupled pair
* 4u/0.5u NMOS: its mismatch is divided by about 7 at the input
xlatp latch_p latch_n drain_p VSS sg13_lv_nmos w=4u l=0.5u ng=2 as=1.36p ad=0.76p ps=9.36u pd=4.76u
xlatn latch_n latch_p drain_n VSS sg13_lv_nmos w=4u l=0.5u ng=2 as=1.36p ad=0.76p ps=9.36u pd=4.76u
* 2u/0.5u PMOS: fires late, its mismatch is divided by about 40
xlapp latch_p latch_n VDD VDD sg13_lv_pmos w=2u l=0.5u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
xlapn latch_n latch_p VDD VDD sg13_lv_pmos w=2u l=0.5u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u

* reset
* 1u/0.13u: precharge in a few ns, CLK is low for at least 100 ns
xrlp latch_p CLK VDD VDD sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
xrln latch_n CLK VDD VDD sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
xrdp drain_p CLK VDD VDD sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
xrdn drain_n CLK VDD VDD sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u

* wire estimate
cw_drain_p drain_p VSS 2f
cw_drain_n drain_n VSS 2f
cw_clk CLK VSS 3f

* set and clear drivers
* 1u NMOS, 0.5u PMOS: threshold below mid-supply, so the common-mode dip of both outputs does not fire them
xsetn set latch_p VSS VSS sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
xsetp set latch_p VDD VDD sg13_lv_pmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
xclrn clear latch_n VSS VSS sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
xclrp clear latch_n VDD VDD sg13_lv_pmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u

* NOR latch, state = NOR(clear, state_n)
* 0.5u NMOS, 1u PMOS in series: minimum logic, it only drives its twin and the output inverter
xsn1 state clear VSS VSS sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
xsn2 state state_n VSS VSS sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
xsp1 state_stack clear VDD VDD sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
xsp2 state state_n state_stack VDD sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u

* NOR latch, state_n = NOR(set, state)
xbn1 state_n set VSS VSS sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
xbn2 state_n state VSS VSS sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
xbp1 state_n_stack set VDD VDD sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
xbp2 state_n state state_n_stack VDD sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u

* output inverter
* 1u NMOS, 2u PMOS: drives one stdcell input and the wire to the logic
xoutn OUT state_n VSS VSS sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
xoutp OUT state_n VDD VDD sg13_lv_pmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
.ends
