* Lab 2 check `noise_cl`: the OTA's noise as a closed-loop unity-gain buffer, against bench
* noise's open-loop input-referred figures; and the thermal floor by hand from the op's gm
* What: the OTA as a fully differential unity-gain buffer (outn -> inp, outp -> inn, each through
* a noiseless source that adds +-vin/2), clocks static in phi2, CLOAD on each output, the common
* mode held by a (noiseless, clamped) servo on cmg with cms tied to cmg. So vod = Acl vin with
* Acl = A / (1 + A), about 1 over the band. ngspice's .noise gives the output noise density
* v(outp, outn) (onoise_spectrum, not its input-referred one), an AC run on the same grid gives
* |Acl|, and the input-referred density is their ratio; its square is integrated here over
* 150 Hz .. 10 kHz, 50 points a decade, by trapezoids (1/f: 2e-4 of the integral).
*   noise_cl (V rms), noise_1k_cl (V/rtHz at 1 kHz), noise_th_cl (V/rtHz at 10 MHz, where
*   the buffer's loop gain is ~10 and Acl ~0.9).
* The hand figure of the thermal floor, from the operating point's gm (the reference's device
* names: XM1 the pair, XMNBn + XMNCn the folding sinks, XMPSn the top sources of one side):
*   noise_th_hand = sqrt(2 x 8 k T / (3 gm1) x (1 + gm_sink / gm1 + gm_top / gm1))
* (long-channel 2/3; the kit's PSP gives ~12..14 % more at tt and ss: a loose check, 30 %).
* Results: noise_cl, noise_1k_cl, noise_th_cl, noise_th_hand; gm1_op, gm_sink_op, gm_top_op (S);
*   acl_1k, acl_10meg (|Acl| at 1 kHz, 10 MHz).
@LIBS@
.temp @TEMP@
.include @DUT@
.param vdd=@VDD@ vcm=1.35 cl={@CLOAD@*1e-12}
* reltol 1e-5: at ngspice's default (1e-3) the operating point may stop with a node ~1 mV off its
* solution (a node at 1.9 V passes the default test within 1.9 mV): the pair's common source that far
* off moves gm1 by ~2 % (fc by 0.4 % at tt); abstol stays 1e-12 (at 1e-15 the operating point of
* check loop_break, four OTAs and their 1 Gohm paths, fails)
.options reltol=1e-5 vntol=1e-9
Vvdd vdd 0 dc {vdd}
Vvss vss 0 dc 0
Vdr  vdr 0 dc {vdd}
Vvcm vcm 0 dc {vcm}
Iref vdr iref 5u
Vp1  phi1 0 dc 0
Vp2  phi2 0 dc {vdd}
@DUTLINE@
Vin  vin 0 dc 0 ac 1
Eip  inp outn vin 0 0.5
Ein  inn outp vin 0 -0.5
Ecm  cmg 0 vol='max(0.3, min(1.5, v(iref) + 10*((v(outp)+v(outn))/2 - {vcm})))'
Vcms cms cmg 0
Clp  outp 0 {cl}
Cln  outn 0 {cl}
.nodeset v(outp)=1.35 v(outn)=1.35 v(cmg)=0.8 v(iref)=0.8
.control
set num_threads=1
op
let kt = 1.380649e-23 * (@TEMP@ + 273.15)
let g1 = @n.xdut.xm1.nsg13_hv_pmos[gm]
let gsnk = @n.xdut.xmnbn.nsg13_hv_nmos[gm] + @n.xdut.xmncn.nsg13_hv_nmos[gm]
let gtop = @n.xdut.xmpsn.nsg13_hv_pmos[gm]
let nth = sqrt(2 * 8 * kt / (3 * g1) * (1 + gsnk / g1 + gtop / g1))
echo "RESULT gm1_op $&g1"
echo "RESULT gm_sink_op $&gsnk"
echo "RESULT gm_top_op $&gtop"
echo "RESULT noise_th_hand $&nth"
* |Acl| on the noise grid, then the output noise
ac dec 50 150 10k
noise v(outp,outn) vin dec 50 150 10k
setplot noise1
let f = frequency
let n = length(f)
let acl = abs(ac1.v(outp) - ac1.v(outn))
let s = (onoise_spectrum / acl)^2
let tot = 0
let k = 1
while k < n
  let tot = tot + 0.5 * (s[k] + s[k-1]) * (f[k] - f[k-1])
  let k = k + 1
end
let nb = sqrt(tot)
echo "RESULT noise_cl $&nb"
* spot densities at 1 kHz and 10 MHz
ac dec 1 1k 10meg
noise v(outp,outn) vin dec 1 1k 10meg
setplot noise3
let acl = abs(ac2.v(outp) - ac2.v(outn))
let d = onoise_spectrum / acl
let n1 = d[0]
let n2 = d[4]
let a1 = acl[0]
let a2 = acl[4]
echo "RESULT acl_1k $&a1"
echo "RESULT acl_10meg $&a2"
echo "RESULT noise_1k_cl $&n1"
echo "RESULT noise_th_cl $&n2"
.endc
.end
