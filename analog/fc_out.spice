* fc_out: floating class-AB output stage, Miller caps returned to the cascode sources CP and CN
* With ENH low GP is pulled to VDD and GN to VSS, and the bias puts VABP at VDD and VABN at VSS,
* so MPAB and MNAB are off and nothing joins GP and GN; OUT is then high-impedance.

.subckt fc_out VDD VSS GP GN CP CN VABN VABP ENH ENHB OUT

* ---- floating class-AB control between GP and GN; translinear loops
* VDD - VABP = VSG(MPO) + VSG(MPAB) and VABN = VGS(MNO) + VGS(MNAB).
* 3x the 5 uA replica: 15 uA each at quiescence (30 uA branch current).
XMPAB GN VABP GP VDD sg13_hv_pmos w=12u l=1u ng=2 as=6p ad=3p ps=26u pd=13u
XMNAB GP VABN GN VSS sg13_hv_nmos w=6u l=1u ng=2 as=3p ad=1.5p ps=14u pd=7u

* ---- output pair: 12x the 5 uA replicas, 60 uA quiescent.
* MPO: W/L = 60 at L = 1u, VDSsat about 0.2 V, OUT reaches VDD - 0.3 V. Its VSG is the
* headroom of the PMOS sources, switches and cascodes above GP (0.9 V at tt, 0.77 V at fast
* with the common mode at 0.2 V): at W/L = 240 and L = 0.5u it was 0.54 V there, the cascodes
* went into triode and the open-loop gain fell to 85 dB. L = 1u also cuts its drain conductance.
* MNO: W = 30u L = 1u puts its VGS at 60 uA (GN, about 0.81 V at tt) on the NMOS mirror's gate
* voltage GNM in fc_fold, so the output and mirror branches of the fold sit at the same
* voltages, both floating devices conduct in both branches, and the cascodes' drain-voltage
* difference leaves no unchopped offset. VDSsat about 0.2 V, OUT reaches 0.3 V above VSS.
XMPO OUT GP VDD VDD sg13_hv_pmos w=60u l=1u ng=6 as=20p ad=15p ps=84u pd=63u
XMNO OUT GN VSS VSS sg13_hv_nmos w=30u l=1u ng=2 as=15p ad=7.5p ps=62u pd=31u

* ---- power-down clamps: off when enabled (VSG = 0 / VGS = 0); small, they only hold the
* output pair's gates at the rails.
XMPPD GP ENH  VDD VDD sg13_hv_pmos w=2u l=0.4u ng=1 as=1p ad=1p ps=5u pd=5u
XMNPD GN ENHB VSS VSS sg13_hv_nmos w=1u l=0.45u ng=1 as=0.5p ad=0.5p ps=3u pd=3u
* CP and CN clamps: in power-down the cascode sources, and through the demodulators the folding
* nodes, sit between devices that are all off; these pull them to the rails, so the powered-down
* state is defined (a known start for the wake) and the channel's DC solution converges (without
* them ngspice found none). Minimum size: off when enabled, leakage in pA, about 1 fF on CP and CN.
XMCPPD CP ENH  VDD VDD sg13_hv_pmos w=0.5u l=0.4u ng=1 as=0.25p ad=0.25p ps=2u pd=2u
XMCNPD CN ENHB VSS VSS sg13_hv_nmos w=0.5u l=0.45u ng=1 as=0.25p ad=0.25p ps=2u pd=2u

* ---- Miller capacitors from OUT into the cascode sources (compensation through the
* cascodes: the right-half-plane zero of a plain Miller cap is avoided). CC_P + CC_N set
* GBW = (gm_n + gm_p) / (2 pi (CC_P + CC_N)): about 4 MHz at mid common mode.
* Each is four cmim squares in parallel, TopMetal1 (PLUS) on OUT.
XCP1 OUT CP cap_cmim w=40u l=40u
XCP2 OUT CP cap_cmim w=40u l=40u
XCP3 OUT CP cap_cmim w=40u l=40u
XCP4 OUT CP cap_cmim w=40u l=40u
XCN1 OUT CN cap_cmim w=40u l=40u
XCN2 OUT CN cap_cmim w=40u l=40u
XCN3 OUT CN cap_cmim w=40u l=40u
XCN4 OUT CN cap_cmim w=40u l=40u

* ---- damping of the output pair's gates. The Miller loop through the cascodes (OUT, a Miller cap,
* CP or CN, the cascode, GP or GN, the output pair) integrates twice, on the gate's capacitance and
* on OUT's, so without these networks it needs capacitance at OUT to settle: with almost none, as
* in the notch mode's gaps between samples, it oscillates near 150 MHz. Each network makes its gate
* resistive above 1/(2 pi R C) = 20 MHz, which leaves that loop one integrator, on OUT. The
* capacitor blocks DC, so the gain, the class-AB bias and the main loop (crossover about 0.1 MHz)
* are not moved. Each goes to its device's source rail.
XCGP GP gpr cap_cmim w=51.6u l=51.6u   ; 4 pF
XRGP gpr VDD VSS rppd w=2u l=15.4u   ; 2 kOhm
XCGN GN gnr cap_cmim w=51.6u l=51.6u   ; 4 pF
XRGN gnr VSS VSS rppd w=2u l=15.4u   ; 2 kOhm

.ends fc_out
