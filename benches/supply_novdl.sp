* fatchop supply_novdl: VDD plus VDL current with VDL absent, the channel held in power-down
* VDD rises in 20 ns from all nodes at 0 and VDL stays at 0 V, while the bench's own logic cells,
* on their own supply vdlb, run the clock and drive RST_N high and EN high (case 1) or low
* (case 2), with NE low and TM 00. The detector in fc_ls then holds ENH low whatever EN does.
* The figure adds the magnitudes of VDD's and VDL's mean currents: with VDL at 0 V and the logic
* cells at 1.2 V, leakage may flow either way at either pin.
.include ../analog/fatchop.spice
.include setup.inc
.param vcm = {vdd/2} vd = 10m rinp = 2.5k notch = 0
.param en_on = 1
Vvdd vdd 0 PWL(0 0 20n {vdd})
Vvdl vdl 0 0
Vvdlb vdlb 0 PWL(0 0 20n {vdl})
Vck  ck_s  0 PULSE(0 {vdl} 0.5u 0.1n 0.1n 999.9n 2u)
Vrst rst_s 0 PWL(0 0 20n {vdl})
Ven  en_s  0 PWL(0 0 20n {en_on*vdl})
Vtm1 tm1_s 0 0
Vtm0 tm0_s 0 0
Vtie outf out 0
.save v(clk) v(xdut.xamp.enh) i(vvdd) i(vvdl)
.control
set wr_singlescale
set wr_vecnames
set ens = ( 1 0 )
foreach c 1 2
  alterparam en_on = $ens[$c]
  reset
  tran 5n 30u uic
  let idd = -i(vvdd)
  let idl = -i(vvdl)
  let enh = v(xdut.xamp.enh)
  wrdata supply_novdl_{$c}.dat idd idl enh v(clk)
end
.endc
.end
