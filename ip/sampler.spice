* sampler: bootstrapped track-and-hold for VINT, with a matched copy that samples VTOP onto VREF
.subckt sampler VDD VSS VINT VTOP TRACK VHOLD VREF

* local rail
* Everything below runs from vdl, which the bleeder holds 40 to 55 mV under VDD. Edge
* overshoot on the local nodes stays inside that margin, so no device sees more than VDD.
* 70 kOhm with 0.5 pF: recovers in about 35 ns from the charge drawn at each edge
xrsup VDD vdl VSS rppd w=0.5u l=34u b=3
xcd vdl VSS cap_cmim w=18u l=18u
* 0.15u/30u: about 0.7 uA at tt, which sets the drop on xrsup
xbleed vdl vdl VSS VSS sg13_lv_nmos w=0.15u l=30u ng=1 as=0.051p ad=0.051p ps=0.98u pd=0.98u

* track input
* Only the resistor touches the TRACK pin, so the stdcell buffer's overshoot and our own
* kickback never reach a gate. The diode load keeps trk about 25 mV under the logic supply.
* 12 kOhm: trk edges of a few hundred ps with the inverter and the diode on it
xrin TRACK trk VSS rppd w=0.5u l=24u b=0
* 0.15u/10u: about 2 uA while TRACK is high
xtrkload trk trk VSS VSS sg13_lv_nmos w=0.15u l=10u ng=1 as=0.051p ad=0.051p ps=0.98u pd=0.98u

* hold phase
* 0.3u NMOS, 2u PMOS: hold rises fast so the discharge starts at once, and falls slowly so
* the discharge device gives its channel charge to VSS rather than to the switch gate
xholdn hold trk VSS VSS sg13_lv_nmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u
xholdp hold trk vdl vdl sg13_lv_pmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u

* delayed phases
* The bottom plates go to VSS about 0.4 ns after the discharge starts, once the input
* devices are off, and are released before the boost, which waits about 1 ns after TRACK.
* 20 kOhm with 14 fF
xrhd hold hold_late VSS rppd w=0.5u l=20u b=1
xchd hold_late VSS cap_cmim w=3u l=3u
* 40 kOhm with 14 fF
xrtd trk track_late VSS rppd w=0.5u l=20u b=3
xctd track_late VSS cap_cmim w=3u l=3u

* signal switch, VINT onto VHOLD
* 2u/0.13u: about 3 kOhm at slow with 0.8 V in, pedestal 4 to 7 mV
xsw_h VINT gate_h VHOLD VSS sg13_lv_nmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
* 1u/0.13u: puts VINT on the boost capacitor's bottom plate well inside 1 ns
xin_h VINT gate_h bottom_h VSS sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
* 1u/0.13u: bottom plate to VSS in hold
xbot_h bottom_h hold_late VSS VSS sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
* 0.22u/0.35u: weak on purpose. The gate rises at about 1 V/ns, so VHOLD follows a step and
* the switch never sees VINT plus the boost against an old VHOLD. At the end of track it
* also limits the charge that the discharge draws from VINT through the input device.
xpass_h gate_h pass_h top_h top_h sg13_lv_pmos w=0.22u l=0.35u ng=1 as=0.075p ad=0.075p ps=1.12u pd=1.12u
* 1.5u/0.13u: recharges the top plate in hold, and at the end of track pulls it down
* behind the falling gate
xchg_h top_h gate_h vdl top_h sg13_lv_pmos w=1.5u l=0.13u ng=1 as=0.51p ad=0.51p ps=3.68u pd=3.68u
* pass gate driver, an inverter whose low side is the bottom plate
* 0.3u and 0.5u: only the pass device's gate to move
xpassp_h pass_h track_late vdl vdl sg13_lv_pmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u
xpassn_h pass_h track_late bottom_h VSS sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
* 0.5u: keeps the pass gate on the bottom plate when VINT is too high for the driver
xpassb_h pass_h gate_h bottom_h VSS sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
* cascoded discharge
* 2u/0.13u cascode on vdl: its source stays near vdl less a threshold while the gate falls
xcasc_h gate_h vdl mid_h VSS sg13_lv_nmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
* 0.3u/0.13u: beats the pass device, and keeps its channel charge small
xdis_h mid_h hold VSS VSS sg13_lv_nmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u
* 0.3u/0.13u clamp: holds the top plate, and so the gate, at VDD plus a PMOS threshold.
* Above about 0.8 V in, VINT plus the boost would otherwise put more than 1.32 V across the
* cascode at the slow and cold corners.
xclamp_h VDD VDD top_h top_h sg13_lv_pmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u
* 55 fF: about 0.7 of vdl reaches the gate after sharing with its load
xcb_h top_h bottom_h cap_cmim w=6u l=6u
* 0.39 pF hold capacitor
xch_h VHOLD VSS cap_cmim w=16u l=16u

* reference switch, VTOP onto VREF
* Same devices as the signal switch, so that pedestal and kickback match.
xsw_r VTOP gate_r VREF VSS sg13_lv_nmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
xin_r VTOP gate_r bottom_r VSS sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
xbot_r bottom_r hold_late VSS VSS sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
xpass_r gate_r pass_r top_r top_r sg13_lv_pmos w=0.22u l=0.35u ng=1 as=0.075p ad=0.075p ps=1.12u pd=1.12u
xchg_r top_r gate_r vdl top_r sg13_lv_pmos w=1.5u l=0.13u ng=1 as=0.51p ad=0.51p ps=3.68u pd=3.68u
xpassp_r pass_r track_late vdl vdl sg13_lv_pmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u
xpassn_r pass_r track_late bottom_r VSS sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
xpassb_r pass_r gate_r bottom_r VSS sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
xcasc_r gate_r vdl mid_r VSS sg13_lv_nmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
xdis_r mid_r hold VSS VSS sg13_lv_nmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u
xclamp_r VDD VDD top_r top_r sg13_lv_pmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u
xcb_r top_r bottom_r cap_cmim w=6u l=6u
* 0.41 pF: 20 fF more than CH, a copy of the next layer's input that only VHOLD carries
xch_r VREF VSS cap_cmim w=16.4u l=16.4u
.ends sampler
