* fatchop ls_timing: fc_ls alone, its chop edges at the corner
* PH_L from a kit buffer at VDL (250 kHz square, 5 ns edges), EN_L high; each output loaded with
* the gates that the channel hangs on it and 30 fF of wire. Prints, at the second A-to-B and
* B-to-A edges: mod_dead_ns (modulator dead time, PHA falling to PHB rising through VDD/2, and
* back; 10 to 40 ns), dem_gap_ns (demodulators' own dead time, DA falling to DB rising and back;
* 0.5 to 2 ns), dem_lead_ns and dem_lag_ns (the demodulators' swap after the modulator's last
* turn-off and before its next turn-on: both positive puts the swap inside the dead time), and
* i_ls_ua, fc_ls's VDD plus VDL current while chopping.
.include ../analog/fatchop.spice
Vdd vdd 0 {vdd}
Vdl vdl 0 {vdl}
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
.control
tran 0.1n 12u 0 0.5n
let h = {vdd/2}
meas tran pha_f when v(pha)=h fall=2
meas tran phb_r when v(phb)=h rise=2
meas tran da_f when v(da)=h fall=2
meas tran db_r when v(db)=h rise=2
meas tran phb_f when v(phb)=h fall=2
meas tran pha_r when v(pha)=h rise=2
meas tran db_f when v(db)=h fall=2
meas tran da_r when v(da)=h rise=2
let mod_ab = (phb_r - pha_f)*1e9
let mod_ba = (pha_r - phb_f)*1e9
let gap_ab = (db_r - da_f)*1e9
let gap_ba = (da_r - db_f)*1e9
let lead_ab = (da_f - pha_f)*1e9
let lag_ab = (phb_r - db_r)*1e9
let lead_ba = (db_f - phb_f)*1e9
let lag_ba = (pha_r - da_r)*1e9
echo "mod_dead_ns = $&mod_ab"
echo "mod_dead_ns = $&mod_ba"
echo "dem_gap_ns = $&gap_ab"
echo "dem_gap_ns = $&gap_ba"
echo "dem_lead_ns = $&lead_ab"
echo "dem_lead_ns = $&lead_ba"
echo "dem_lag_ns = $&lag_ab"
echo "dem_lag_ns = $&lag_ba"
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
