* fatchop core_cap: capacitance at IP and IM in each held phase, with the channel's sources and the fold's input
* dcap_ff is printed four times: IP and IM each in phase A less phase B, then IP less IM in A and in B
* phase 1 holds A, 2 holds B; drive 1 excites IP's source, 2 excites IM's
.param phase = 1 drive = 1
.param vcm = {vdd/2} f_meas = 10k
.param r_arm = 2.5k r_gain = 15k r_feedback = {39*r_gain}

* fold input at the folding nodes
* Each folding node is loaded by its on demodulator switch and its cascode's source, Ron +
* 1/(gm + gmb) to a source that puts the node at its operating voltage with the pair's 20 uA,
* and by the capacitance of the folding source, both switches and the 40 um wire. Values from
* the channel's operating point at tt (schematic, phase A held, VD = 0, VCM = VDD/2): top Ron
* 690 Ohm, cascode gm 368 uS and gmb 154 uS, node at VDD - 0.37 V, 69 fF; bottom Ron 530 Ohm,
* gm 401 uS and gmb 106 uS, node at 0.40 V, 31 fF.
.param r_fold_n = 2.6k c_fold_n = 69f v_fold_n = {vdd - 0.37 + 20u*r_fold_n}
.param r_fold_p = 2.5k c_fold_p = 31f v_fold_p = {0.40 - 20u*r_fold_p}

* supply and held phases
Vvdd vdd 0 {vdd}
Vpha  pha  0 {phase == 1 ? vdd : 0}
Vphab phab 0 {phase == 1 ? 0 : vdd}
Vphb  phb  0 {phase == 1 ? 0 : vdd}
Vphbb phbb 0 {phase == 1 ? vdd : 0}

* bias as fc_bias makes it
* Iref is held at its 5 uA design value at every corner, into one NU and out of one PU, so each
* tail of 8 units carries 40 uA.
Ibn vdd vbn 5u
XMBN vbn vbn 0 0 sg13_hv_nmos w=4u l=2u as=2p ad=2p ps=9u pd=9u
Ibp vbp 0 5u
XMBP vbp vbp vdd vdd sg13_hv_pmos w=10u l=2u as=5p ad=5p ps=21u pd=21u
XCBN vbn 0 cap_cmim w=26u l=26u
XCBP vbp vdd cap_cmim w=26u l=26u

* IP: the bridge arm
Vsp sp 0 DC {vcm} AC {drive == 1 ? 1 : 0}
Rarm_p sp inp {r_arm}
Vmeter_ip inp ip 0

* IM: the network tap, RG to the bridge's other arm and RF to the output held at VCM
* The network's design values as ideal resistors, and each ammeter at its pin, so the current
* measured charges fc_core alone and none of the top's wire loads.
Vsn sn 0 DC {vcm} AC {drive == 2 ? 1 : 0}
Rarm_n sn inn {r_arm}
Rgain inn fb {r_gain}
Vheld held 0 {vcm}
Rfeedback held fb {r_feedback}
Vmeter_im fb im 0

* fold input
Rdn1 dn1 fold_n {r_fold_n}
Rdn2 dn2 fold_n {r_fold_n}
Vfold_n fold_n 0 {v_fold_n}
Cdn1 dn1 0 {c_fold_n}
Cdn2 dn2 0 {c_fold_n}
Rdp1 dp1 fold_p {r_fold_p}
Rdp2 dp2 fold_p {r_fold_p}
Vfold_p fold_p 0 {v_fold_p}
Cdp1 dp1 0 {c_fold_p}
Cdp2 dp2 0 {c_fold_p}

Xdut vdd 0 ip im pha phab phb phbb vbn vbp dn1 dn2 dp1 dp2 fc_core

.csparam f_deck = {f_meas}
.control
* bias check
op
let tail_n = -i(vfold_n)*1e6
let tail_p = i(vfold_p)*1e6
echo "tail_n_ua = $&tail_n"
echo "tail_p_ua = $&tail_p"
* four runs: ac1 IP in A, ac2 IM in A, ac3 IP in B, ac4 IM in B
* Each figure names its run's plot, so a run that fails leaves an error rather than the last
* run's vectors.
foreach ph 1 2
  foreach dr 1 2
    alterparam phase = $ph
    alterparam drive = $dr
    reset
    ac lin 1 $&f_deck $&f_deck
  end
end

* C = Im(I/V)/omega at each pin
let omega = 2*pi*f_deck
let cap_ip_a = 1e15*imag(ac1.vmeter_ip#branch/ac1.v(ip))/omega
let cap_im_a = 1e15*imag(ac2.vmeter_im#branch/ac2.v(im))/omega
let cap_ip_b = 1e15*imag(ac3.vmeter_ip#branch/ac3.v(ip))/omega
let cap_im_b = 1e15*imag(ac4.vmeter_im#branch/ac4.v(im))/omega
let dcap_ip = cap_ip_a - cap_ip_b
let dcap_im = cap_im_a - cap_im_b
let dcap_a = cap_ip_a - cap_im_a
let dcap_b = cap_ip_b - cap_im_b
echo "cap_ip_a_ff = $&cap_ip_a"
echo "cap_ip_b_ff = $&cap_ip_b"
echo "cap_im_a_ff = $&cap_im_a"
echo "cap_im_b_ff = $&cap_im_b"
echo "dcap_ff = $&dcap_ip"
echo "dcap_ff = $&dcap_im"
echo "dcap_ff = $&dcap_a"
echo "dcap_ff = $&dcap_b"
.endc
.end
