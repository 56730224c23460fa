* capacitive-feedback column integrator
.subckt integrator VDD VSS IBIAS VCOL VCOLP VTOP COL VINT PRE RST FLIP

* bias mirrors
* 8u long: DIBL at 1 uA made 4u mirrors run 15% high at fast
xbiasdiode IBIAS IBIAS VSS VSS sg13_lv_nmos w=1u l=8u ng=2 as=0.34p ad=0.17p ps=3.36u pd=1.68u
xbiastail vbp IBIAS VSS VSS sg13_lv_nmos w=0.5u l=8u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
xbiascasp vbpc IBIAS VSS VSS sg13_lv_nmos w=0.5u l=8u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
* 1u/2u: unit of the tail and booster tail, 0.5 uA
xtaildiode vbp vbp VDD VDD sg13_lv_pmos w=1u l=2u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
xbiascasn vbnc vbp VDD VDD sg13_lv_pmos w=1u l=2u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u

* cascode bias
xcasnrep vbnc vbnc fold_ref VSS sg13_lv_nmos w=0.3u l=0.5u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u
* 0.3u/6.5u in triode: fold nodes near 0.15 V at slow and 0.2 V at fast
xcasnset fold_ref vbnc VSS VSS sg13_lv_nmos w=0.3u l=6.5u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u
xcasprep vbpc vbpc top_ref VDD sg13_lv_pmos w=0.6u l=0.35u ng=1 as=0.204p ad=0.204p ps=1.88u pd=1.88u
* 0.3u/1u in triode: 0.12 V across the top pair, so VINT reaches 0.85 V at 1.08 V
xcaspset top_ref vbpc VDD VDD sg13_lv_pmos w=0.3u l=1u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u

* tail
* 26 units, 26 uA: the slew current in either direction
xtail tail vbp VDD VDD sg13_lv_pmos w=52u l=2u ng=26 as=9.52p ad=8.84p ps=65.52u pd=60.84u

* input pair, each side split for recycling
* 12u/0.5u at 6.5 uA: weak inversion, and the source-tied well keeps Vsg low at VCOL 0.35 V
xinpa fold_left VCOL tail tail sg13_lv_pmos w=12u l=0.5u ng=3 as=2.72p ad=2.72p ps=17.36u pd=17.36u
xinpb recycle_a VCOL tail tail sg13_lv_pmos w=12u l=0.5u ng=3 as=2.72p ad=2.72p ps=17.36u pd=17.36u
xinna fold_right COL tail tail sg13_lv_pmos w=12u l=0.5u ng=3 as=2.72p ad=2.72p ps=17.36u pd=17.36u
xinnb recycle_b COL tail tail sg13_lv_pmos w=12u l=0.5u ng=3 as=2.72p ad=2.72p ps=17.36u pd=17.36u

* recycling mirrors, 1:2
* short 0.5u: the mirror pole carries two thirds of the signal, gain comes from the booster
xrecadiode recycle_a recycle_a VSS VSS sg13_lv_nmos w=3u l=0.5u ng=1 as=1.02p ad=1.02p ps=6.68u pd=6.68u
xrecaout fold_right recycle_a VSS VSS sg13_lv_nmos w=6u l=0.5u ng=2 as=2.04p ad=1.02p ps=13.36u pd=6.68u
xrecbdiode recycle_b recycle_b VSS VSS sg13_lv_nmos w=3u l=0.5u ng=1 as=1.02p ad=1.02p ps=6.68u pd=6.68u
xrecbout fold_left recycle_b VSS VSS sg13_lv_nmos w=6u l=0.5u ng=2 as=2.04p ad=1.02p ps=13.36u pd=6.68u

* folded cascodes
* 12u: passes the full 26 uA when slewing up without starving the mirror
xcasnl mirror vbnc fold_left VSS sg13_lv_nmos w=12u l=0.5u ng=6 as=2.72p ad=2.04p ps=18.72u pd=14.04u
xcasnr VINT boost fold_right VSS sg13_lv_nmos w=6u l=0.5u ng=3 as=1.36p ad=1.36p ps=9.36u pd=9.36u
* 16u/0.35u: low Vdsat at the top of the swing, 26 uA at slew
xcaspl mirror vbpc top_left VDD sg13_lv_pmos w=16u l=0.35u ng=4 as=4.08p ad=2.72p ps=26.04u pd=17.36u
xcaspr VINT vbpc top_right VDD sg13_lv_pmos w=16u l=0.35u ng=4 as=4.08p ad=2.72p ps=26.04u pd=17.36u
xtopl top_left mirror VDD VDD sg13_lv_pmos w=8u l=0.35u ng=2 as=2.72p ad=1.36p ps=17.36u pd=8.68u
xtopr top_right mirror VDD VDD sg13_lv_pmos w=8u l=0.35u ng=2 as=2.72p ad=1.36p ps=17.36u pd=8.68u

* cascode booster
* 4u/2u, 2 uA: its output slews the cascode gate through every large step, and at 1 uA the
* hold node took 37 ns to settle at slow on the extracted layout
xbsttail boost_tail vbp VDD VDD sg13_lv_pmos w=4u l=2u ng=4 as=1.06p ad=0.76p ps=8.12u pd=5.52u
* bulk on VDD: the higher Vt lifts the booster output to the cascode gate level
xbstref boost_load fold_ref boost_tail VDD sg13_lv_pmos w=1u l=0.5u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
xbstin boost fold_right boost_tail VDD sg13_lv_pmos w=1u l=0.5u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
xbstdiode boost_load boost_load VSS VSS sg13_lv_nmos w=0.5u l=0.5u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
xbstout boost boost_load VSS VSS sg13_lv_nmos w=0.5u l=0.5u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u

* flip timing
* long-channel pair: RST opens about 3 ns before plate B leaves VTOP
xearly1p flip_early_n FLIP VDD VDD sg13_lv_pmos w=0.3u l=1u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u
xearly1n flip_early_n FLIP VSS VSS sg13_lv_nmos w=0.15u l=1u ng=1 as=0.051p ad=0.051p ps=0.98u pd=0.98u
xearly2p flip_early flip_early_n VDD VDD sg13_lv_pmos w=0.3u l=1u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u
xearly2n flip_early flip_early_n VSS VSS sg13_lv_nmos w=0.15u l=1u ng=1 as=0.051p ad=0.051p ps=0.98u pd=0.98u
* 0.15u/12u weak pull-up: flip_slow falls 15 to 21 ns after FLIP
xslow1p flip_slow_n flip_early VDD VDD sg13_lv_pmos w=0.15u l=12u ng=1 as=0.051p ad=0.051p ps=0.98u pd=0.98u
xslow1n flip_slow_n flip_early VSS VSS sg13_lv_nmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u
xslow2p flip_slow flip_slow_n VDD VDD sg13_lv_pmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
xslow2n flip_slow flip_slow_n VSS VSS sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
xslowinvp slow_inv flip_slow VDD VDD sg13_lv_pmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u
xslowinvn slow_inv flip_slow VSS VSS sg13_lv_nmos w=0.15u l=0.13u ng=1 as=0.051p ad=0.051p ps=0.98u pd=0.98u
xlate1p flip_late_n flip_slow VDD VDD sg13_lv_pmos w=0.3u l=1u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u
xlate1n flip_late_n flip_slow VSS VSS sg13_lv_nmos w=0.15u l=1u ng=1 as=0.051p ad=0.051p ps=0.98u pd=0.98u
xlate2p flip_late flip_late_n VDD VDD sg13_lv_pmos w=0.3u l=1u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u
xlate2n flip_late flip_late_n VSS VSS sg13_lv_nmos w=0.15u l=1u ng=1 as=0.051p ad=0.051p ps=0.98u pd=0.98u

* plate B to VINT, on while flip_slow and flip_late are both high
xnandp1 connect_n flip_slow VDD VDD sg13_lv_pmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
xnandp2 connect_n flip_late VDD VDD sg13_lv_pmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
xnandn1 connect_n flip_slow nand_mid VSS sg13_lv_nmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
xnandn2 nand_mid flip_late VSS VSS sg13_lv_nmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
xconnp connect connect_n VDD VDD sg13_lv_pmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
xconnn connect connect_n VSS VSS sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u

* plate B to VTOP, on while flip_early and flip_late are both low
xnorp1 nor_mid flip_early VDD VDD sg13_lv_pmos w=1.2u l=0.13u ng=1 as=0.408p ad=0.408p ps=3.08u pd=3.08u
xnorp2 park_n flip_late nor_mid VDD sg13_lv_pmos w=1.2u l=0.13u ng=1 as=0.408p ad=0.408p ps=3.08u pd=3.08u
xnorn1 park_n flip_early VSS VSS sg13_lv_nmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u
xnorn2 park_n flip_late VSS VSS sg13_lv_nmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u
xparkp park park_n VDD VDD sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
xparkn park park_n VSS VSS sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u

* Cf short, on between the fall of flip_early and the fall of flip_slow
xshortp1 short_mid flip_early VDD VDD sg13_lv_pmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
xshortp2 short slow_inv short_mid VDD sg13_lv_pmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
xshortn1 short flip_early VSS VSS sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
xshortn2 short slow_inv VSS VSS sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u

* precharge, reset and short switches
* NMOS alone for all three: they conduct from the COL side, near 0.35 V
* 16u: its resistance adds to the 2 kOhm of the two references in the cycle-0 precharge
xpre COL PRE VCOLP VSS sg13_lv_nmos w=16u l=0.13u ng=8 as=3.4p ad=2.72p ps=23.4u pd=18.72u
xrst VINT RST COL VSS sg13_lv_nmos w=8u l=0.13u ng=4 as=2.04p ad=1.36p ps=14.04u pd=9.36u
* We short Cf for about 15 ns when a frame ends, before plate B goes to VTOP. Every
* precharge then starts from an empty Cf, so what the last frame held (full scale or
* an over-trimmed clip) leaves no trace on the next one. 24u: it discharges 11.6 pF in time at slow.
xshort plate short COL VSS sg13_lv_nmos w=24u l=0.13u ng=12 as=4.76p ad=4.08p ps=32.76u pd=28.08u

* plate B switches
* 32u: in series with the 1 kOhm of VTOP during the precharge
xtop plate park VTOP VDD sg13_lv_pmos w=32u l=0.13u ng=16 as=6.12p ad=5.44p ps=42.12u pd=37.44u
* 40u/80u: this gate sits inside the integrate loop, and at mid-rail at slow both halves are weak
xflipn plate connect VINT VSS sg13_lv_nmos w=40u l=0.13u ng=20 as=7.48p ad=6.8p ps=51.48u pd=46.8u
xflipp plate connect_n VINT VDD sg13_lv_pmos w=80u l=0.13u ng=40 as=14.28p ad=13.6p ps=98.28u pd=93.6u

* Cf, 4x4 units of 0.66 pF, top plates on COL so that the bottom-plate parasitic sits on the
* driven side
xcf1 COL plate cap_cmim w=20.92u l=20.92u
xcf2 COL plate cap_cmim w=20.92u l=20.92u
xcf3 COL plate cap_cmim w=20.92u l=20.92u
xcf4 COL plate cap_cmim w=20.92u l=20.92u
xcf5 COL plate cap_cmim w=20.92u l=20.92u
xcf6 COL plate cap_cmim w=20.92u l=20.92u
xcf7 COL plate cap_cmim w=20.92u l=20.92u
xcf8 COL plate cap_cmim w=20.92u l=20.92u
xcf9 COL plate cap_cmim w=20.92u l=20.92u
xcf10 COL plate cap_cmim w=20.92u l=20.92u
xcf11 COL plate cap_cmim w=20.92u l=20.92u
xcf12 COL plate cap_cmim w=20.92u l=20.92u
xcf13 COL plate cap_cmim w=20.92u l=20.92u
xcf14 COL plate cap_cmim w=20.92u l=20.92u
xcf15 COL plate cap_cmim w=20.92u l=20.92u
xcf16 COL plate cap_cmim w=20.92u l=20.92u

* 0.26 pF on the output: the sampler's switch hides CH from the OTA above 100 MHz, which
* lifted the unity-gain frequency to 94 MHz and left 48 deg at slow. This sets it near 60 MHz.
xccomp VINT VSS cap_cmim w=12.9u l=12.9u

.ends integrator
