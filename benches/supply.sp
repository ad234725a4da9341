* fatchop supply: VDD plus VDL current, enabled and powered down
.include ../analog/fatchop.spice
.include setup.inc
.include powerup.inc
.include hold_b.inc
.param vcm = {vdd/2} vd = 10m rinp = 2.5k notch = 0
.param en_on = 1
Ven  en_s  0 {en_on*vdl}
Vtie outf out 0
.save v(xdut.xamp.pha) v(clk) i(vvdd) i(vvdl) @n.xdut.xamp.xout.xmnab.nsg13_hv_nmos[ids] @n.xdut.xamp.xout.xmpab.nsg13_hv_pmos[ids] @n.xdut.xamp.xout.xmno.nsg13_hv_nmos[ids]
.control
set wr_singlescale
set wr_vecnames
tran 5n 26u uic
meas tran iq_out avg @n.xdut.xamp.xout.xmno.nsg13_hv_nmos[ids] from=9u to=10u
let iq_out_ua = iq_out*1e6
echo "iq_out_ua = $&iq_out_ua"
let pha = v(xdut.xamp.pha)
let idd = -(i(vvdd) + i(vvdl))
wrdata supply_on.dat idd pha
alterparam en_on = 0
reset
tran 5n 60u uic
let idd = -(i(vvdd) + i(vvdl))
let igpgn = abs(@n.xdut.xamp.xout.xmnab.nsg13_hv_nmos[ids]) + abs(@n.xdut.xamp.xout.xmpab.nsg13_hv_pmos[ids])
meas tran igpgn_avg avg igpgn from=50u to=60u
let igpgn_off_na = igpgn_avg*1e9
echo "igpgn_off_na = $&igpgn_off_na"
wrdata supply_off.dat idd v(clk)
.endc
.end
