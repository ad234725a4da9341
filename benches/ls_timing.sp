* fatchop ls_timing: fc_ls alone, its chop edges at the corner
.include ../analog/fatchop.spice
Vdd vdd 0 {vdd}
Vdl vdl 0 {vdl}
Vdr vdr 0 {vdd}
Vph phs 0 PULSE(0 {vdl} 1u 5n 5n 1.995u 4u)
Ven ens 0 {vdl}
Xb1 phl phs vdl 0 sg13g2_buf_1
Xb2 enl ens vdl 0 sg13g2_buf_1
X1 vdd 0 vdl phl enl pha phab phb phbb da dab db dbb enh enhb fc_ls
* loads: the switch and demodulator gates that the channel hangs on each phase
XLa1 m pha m 0 sg13_hv_nmos w=1u l=0.45u as=0.5p ad=0.5p ps=3u pd=3u
XLa2 m pha m 0 sg13_hv_nmos w=1u l=0.45u as=0.5p ad=0.5p ps=3u pd=3u
XLb1 m phb m 0 sg13_hv_nmos w=1u l=0.45u as=0.5p ad=0.5p ps=3u pd=3u
XLb2 m phb m 0 sg13_hv_nmos w=1u l=0.45u as=0.5p ad=0.5p ps=3u pd=3u
XLab1 m phab m vdd sg13_hv_pmos w=2u l=0.45u as=1p ad=1p ps=5u pd=5u
XLab2 m phab m vdd sg13_hv_pmos w=2u l=0.45u as=1p ad=1p ps=5u pd=5u
XLbb1 m phbb m vdd sg13_hv_pmos w=2u l=0.45u as=1p ad=1p ps=5u pd=5u
XLbb2 m phbb m vdd sg13_hv_pmos w=2u l=0.45u as=1p ad=1p ps=5u pd=5u
XLda1 m da m 0 sg13_hv_nmos w=3u l=0.45u as=1.5p ad=1.5p ps=7u pd=7u
XLda2 m da m 0 sg13_hv_nmos w=3u l=0.45u as=1.5p ad=1.5p ps=7u pd=7u
XLdb1 m db m 0 sg13_hv_nmos w=3u l=0.45u as=1.5p ad=1.5p ps=7u pd=7u
XLdb2 m db m 0 sg13_hv_nmos w=3u l=0.45u as=1.5p ad=1.5p ps=7u pd=7u
XLdab1 m dab m vdd sg13_hv_pmos w=8u l=0.4u as=4p ad=4p ps=17u pd=17u
XLdab2 m dab m vdd sg13_hv_pmos w=8u l=0.4u as=4p ad=4p ps=17u pd=17u
XLdbb1 m dbb m vdd sg13_hv_pmos w=8u l=0.4u as=4p ad=4p ps=17u pd=17u
XLdbb2 m dbb m vdd sg13_hv_pmos w=8u l=0.4u as=4p ad=4p ps=17u pd=17u
Vm m 0 {vdd/2}
* estimated wire loads, 150 um each (30 fF), 60 fF on the enables
C1 pha 0 30f
C2 phb 0 30f
C3 phab 0 30f
C4 phbb 0 30f
C5 da 0 30f
C6 db 0 30f
C7 dab 0 30f
C8 dbb 0 30f
C9 enh 0 60f
C10 enhb 0 60f
* thresholds: diode-connected copies of the demodulator switches (vtn, vtp) and of the
* modulator switches (vtnm, vtpm) at 100 nA W/L; v(vtp) and v(vtpm) are VDD - |Vtp|
XTn vtn vtn 0 0 sg13_hv_nmos w=3u l=0.45u as=1.5p ad=1.5p ps=7u pd=7u
ITn 0 vtn {100n*3/0.45}
XTp vtp vtp vdr vdr sg13_hv_pmos w=8u l=0.4u as=4p ad=4p ps=17u pd=17u
ITp vtp 0 {100n*8/0.4}
XTnm vtnm vtnm 0 0 sg13_hv_nmos w=1u l=0.45u as=0.5p ad=0.5p ps=3u pd=3u
ITnm 0 vtnm {100n*1/0.45}
XTpm vtpm vtpm vdr vdr sg13_hv_pmos w=2u l=0.45u as=1p ad=1p ps=5u pd=5u
ITpm vtpm 0 {100n*2/0.45}
.control
tran 0.1n 9.5u 0 2n
let h = {vdd/2}
* the thresholds, printed for the record: Vtn and |Vtp| of the demodulator switches
meas tran vth_dn find v(vtn) at=1u
meas tran vth_dp find v(vtp) at=1u
let vth_dp_abs = 2*h[0] - vth_dp
echo "vth_n_v = $&vth_dn"
echo "vth_p_v = $&vth_dp_abs"
* modulator dead time through VDD/2
meas tran pha_f when v(pha)=h fall=2
meas tran phb_r when v(phb)=h rise=2
meas tran phb_f when v(phb)=h fall=2
meas tran pha_r when v(pha)=h rise=2
let mod_ab = (phb_r - pha_f)*1e9
let mod_ba = (pha_r - phb_f)*1e9
echo "mod_dead_ns = $&mod_ab"
echo "mod_dead_ns = $&mod_ba"
* A to B (PH_L falls at 7 us): old phase A, new phase B
meas tran ab_moff_n when v(pha)=v(vtnm) fall=1 td=6.5u
meas tran ab_moff_p when v(phab)=v(vtpm) rise=1 td=6.5u
meas tran ab_mon_n when v(phb)=v(vtnm) rise=1 td=6.5u
meas tran ab_mon_p when v(phbb)=v(vtpm) fall=1 td=6.5u
meas tran ab_don_n when v(db)=v(vtn) rise=1 td=6.5u
meas tran ab_doff_n when v(da)=v(vtn) fall=1 td=6.5u
meas tran ab_don_p when v(dbb)=v(vtp) fall=1 td=6.5u
meas tran ab_doff_p when v(dab)=v(vtp) rise=1 td=6.5u
* B to A (PH_L rises at 5 us): old phase B, new phase A
meas tran ba_moff_n when v(phb)=v(vtnm) fall=1 td=4.5u
meas tran ba_moff_p when v(phbb)=v(vtpm) rise=1 td=4.5u
meas tran ba_mon_n when v(pha)=v(vtnm) rise=1 td=4.5u
meas tran ba_mon_p when v(phab)=v(vtpm) fall=1 td=4.5u
meas tran ba_don_n when v(da)=v(vtn) rise=1 td=4.5u
meas tran ba_doff_n when v(db)=v(vtn) fall=1 td=4.5u
meas tran ba_don_p when v(dab)=v(vtp) fall=1 td=4.5u
meas tran ba_doff_p when v(dbb)=v(vtp) rise=1 td=4.5u
let ov_ab_n = (ab_doff_n - ab_don_n)*1e9
let ov_ba_n = (ba_doff_n - ba_don_n)*1e9
let ov_ab_p = (ab_doff_p - ab_don_p)*1e9
let ov_ba_p = (ba_doff_p - ba_don_p)*1e9
echo "dem_overlap_ns = $&ov_ab_n"
echo "dem_overlap_ns = $&ov_ba_n"
echo "dem_overlap_ns = $&ov_ab_p"
echo "dem_overlap_ns = $&ov_ba_p"
* later of two times (a + b + |a - b|)/2, earlier (a + b - |a - b|)/2
let ab_moff = (ab_moff_n + ab_moff_p + abs(ab_moff_n - ab_moff_p))/2
let ab_mon = (ab_mon_n + ab_mon_p - abs(ab_mon_n - ab_mon_p))/2
let ab_start = (ab_don_n + ab_don_p - abs(ab_don_n - ab_don_p))/2
let ab_end = (ab_doff_n + ab_doff_p + abs(ab_doff_n - ab_doff_p))/2
let ba_moff = (ba_moff_n + ba_moff_p + abs(ba_moff_n - ba_moff_p))/2
let ba_mon = (ba_mon_n + ba_mon_p - abs(ba_mon_n - ba_mon_p))/2
let ba_start = (ba_don_n + ba_don_p - abs(ba_don_n - ba_don_p))/2
let ba_end = (ba_doff_n + ba_doff_p + abs(ba_doff_n - ba_doff_p))/2
let lead_ab = (ab_start - ab_moff)*1e9
let lead_ba = (ba_start - ba_moff)*1e9
let lag_ab = (ab_mon - ab_end)*1e9
let lag_ba = (ba_mon - ba_end)*1e9
echo "dem_lead_ns = $&lead_ab"
echo "dem_lead_ns = $&lead_ba"
echo "dem_lag_ns = $&lag_ab"
echo "dem_lag_ns = $&lag_ba"
* duty: phase A from 5 us to 7 us, phase B from 7 us to 9 us
meas tran du_da_r when v(da)=h rise=1 td=4.5u
meas tran du_da_f when v(da)=h fall=1 td=6.5u
meas tran du_db_r when v(db)=h rise=1 td=6.5u
meas tran du_db_f when v(db)=h fall=1 td=8.5u
meas tran du_pa_r when v(pha)=h rise=1 td=4.5u
meas tran du_pa_f when v(pha)=h fall=1 td=6.5u
meas tran du_pb_r when v(phb)=h rise=1 td=6.5u
meas tran du_pb_f when v(phb)=h fall=1 td=8.5u
let duty_d = ((du_da_f - du_da_r) - (du_db_f - du_db_r))/2*1e9
let duty_m = ((du_pa_f - du_pa_r) - (du_pb_f - du_pb_r))/2*1e9
echo "duty_err_ns = $&duty_d"
echo "duty_err_ns = $&duty_m"
meas tran idd avg i(vdd) from=5u to=9u
meas tran idl avg i(vdl) from=5u to=9u
let i_ls_ua = -(idd + idl)*1e6
echo "i_ls_ua = $&i_ls_ua"
* complements: in the middle of phase A (6 us) and of phase B (8 us) each pair sums to VDD;
* pair_err_v is the sum of the departures over the four pairs and both phases
meas tran s0a find v(pha) at=6u
meas tran s0b find v(phab) at=6u
meas tran s1a find v(phb) at=6u
meas tran s1b find v(phbb) at=6u
meas tran s2a find v(da) at=6u
meas tran s2b find v(dab) at=6u
meas tran s3a find v(db) at=6u
meas tran s3b find v(dbb) at=6u
meas tran s4a find v(pha) at=8u
meas tran s4b find v(phab) at=8u
meas tran s5a find v(phb) at=8u
meas tran s5b find v(phbb) at=8u
meas tran s6a find v(da) at=8u
meas tran s6b find v(dab) at=8u
meas tran s7a find v(db) at=8u
meas tran s7b find v(dbb) at=8u
let vdd_v = 2*h[0]
let pair_err_v = 0
let pair_err_v = pair_err_v + abs(s0a + s0b - vdd_v)
let pair_err_v = pair_err_v + abs(s1a + s1b - vdd_v)
let pair_err_v = pair_err_v + abs(s2a + s2b - vdd_v)
let pair_err_v = pair_err_v + abs(s3a + s3b - vdd_v)
let pair_err_v = pair_err_v + abs(s4a + s4b - vdd_v)
let pair_err_v = pair_err_v + abs(s5a + s5b - vdd_v)
let pair_err_v = pair_err_v + abs(s6a + s6b - vdd_v)
let pair_err_v = pair_err_v + abs(s7a + s7b - vdd_v)
echo "pair_err_v = $&pair_err_v"
.endc
.end
