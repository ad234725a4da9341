* Tian's loop measurement on a two-pole loop whose second case never crosses 0 dB
* A0 of each case into a pole at 1 kHz, then a 1 kOhm output into 1.59155 nF and a 2 kOhm divider of
* one half: a third of A0 returns, and case 2's loop gain stays under 1 at every frequency.
.param case = 1 vac = 1 iac = 0
.param a0 = {case == 2 ? 1 : (case == 3 ? 60 : 200)}
Vp outf out DC 0 AC {vac}
Ip 0 out DC 0 AC {iac}
R3 outf fb 1k
R4 fb 0 1k
E1 n1 0 fb 0 {-a0}
R1 n1 n2 1k
C1 n2 0 159.155n
E2 n3 0 n2 0 1
R2 n3 out 1k
C2 out 0 1.59155n
.control
set cases = ( 1 2 3 )
.endc
.include ../../benches/tian.inc
.end
