* Lab 2 check `gain_ac`: the differential gain by AC analysis in open loop, against bench dc's
* servo (its gain_swing and swing from the derivative of DC sweeps)
* What: the OTA open loop, clocks static in phi2 (phi1 low, phi2 at VDD: the CMFB capacitors
* connected, nothing switching), its common mode held by a servo on cmg (cms tied to cmg; 100 V/V,
* which leaves vocm ~0.07 mV above vcm: at 10 V/V the 0.7 mV moved the swing by 0.9 mV; clamped to
* 0.3..1.5 V, so that no operating point from scratch finds both outputs at a rail). Each output
* reaches the opposite input through a buffer, 1 Gohm and 1 F (unity DC feedback, open for AC
* above 1 nHz; the buffer keeps the 1 Gohm off the output: across the ~37 Mohm output it would
* cost 3.6 % of the gain, 0.32 dB), so that the DC source vset holds vod near vset; the AC source
* vid (1 V differential, +-0.5 V on inp and inn) is in series with it. A = vod / vid at 1 Hz (the
* 10 Hz figure is printed to show the band is flat: the output pole is near 10 kHz). vod's DC
* value comes out of the same AC run: a B source vod x aref, aref a source of DC 0 and AC 1, has
* the AC response vod(DC) (one operating point a point instead of two: from scratch at vod ~1.5 V
* each takes ~500 Newton iterations).
*   gain: A at vset = 0.
*   gain_swing: vset is corrected once so that vod is +1.4 V, then -1.4 V; the worse of the two.
*   swing: for each sign, the 70 dB crossing of A found by regula falsi (Illinois) on vset, 5
*   steps from the bracket 1.4 .. 2.0 V (0 .. 1.4 V when A < 70 dB at 1.4 V), then vod at 70 dB
*   interpolated (linear in dB) between the bracket's ends (within 0.1 mV of a 12-step
*   bisection); 2.0 V when A is still >= 70 dB there (bench dc's search stops at 2.0 V), 0 when
*   A < 70 dB at vod = 0. The smaller of the two signs.
* Results: gain_ac, gain_swing_ac, swing_ac (dB, dB, V); gain14p_ac, gain14n_ac, swing_p_ac,
*   swing_n_ac (each sign), gain_ac_10 (dB at 10 Hz, vset 0), vod0_ac (V, vod at vset 0).
@LIBS@
.temp @TEMP@
.include @DUT@
* reltol 1e-5: at ngspice's default (1e-3) the operating point may stop with a node ~1 mV off its
* solution (a node at 1.9 V passes the default test within 1.9 mV): the pair's common source that far
* off moves gm1 by ~2 % (fc by 0.4 % at tt); abstol stays 1e-12 (at 1e-15 the operating point of
* check loop_break, four OTAs and their 1 Gohm paths, fails)
.options reltol=1e-5 vntol=1e-9
Vdd vdd 0 @VDD@
Vdr vdr 0 @VDD@
Vss vss 0 0
Vcm vcm 0 1.35
Iref vdr iref 5u
Vp1 phi1 0 0
Vp2 phi2 0 @VDD@
@DUTLINE@
Ebp bfp 0 outp 0 1
Rfp bfp fbp 1G
Cfp fbp 0 1
Ebn bfn 0 outn 0 1
Rfn bfn fbn 1G
Cfn fbn 0 1
Vset s1 0 dc 0
Vid s s1 dc 0 ac 1
Eip inp fbn s 0 0.5
Ein inn fbp s 0 -0.5
Ecm cmg 0 vol='max(0.3, min(1.5, v(iref) + 100*((v(outp)+v(outn))/2 - 1.35)))'
Vcms cms cmg 0
* vod's DC value, read in the AC run: the AC response of vod x aref (aref: DC 0, AC 1) is vod's DC
Bdc dcx 0 v='(v(outp) - v(outn)) * v(aref)'
Rdc dcx 0 1
Varef aref 0 dc 0 ac 1
.nodeset v(outp)=1.35 v(outn)=1.35 v(cmg)=0.8
.control
set num_threads=1
* every figure kept in a shell variable: each AC run opens a plot of its own. In each run,
* A = |vod| at 1 Hz and vod's DC value = real(v(dcx))
ac dec 1 1 10
let adb = db(abs(v(outp) - v(outn)))
let x = adb[0]
set g0 = "$&x"
let x = adb[1]
set g010 = "$&x"
let x = real(v(dcx))
let x = x[0]
set vod0 = "$&x"
echo "RESULT gain_ac $g0"
echo "RESULT gain_ac_10 $g010"
echo "RESULT vod0_ac $vod0"
* A at vod = +1.4 V and -1.4 V: vset corrected once by the vod it gave
foreach sg 1 -1
  alter vset dc = $sg*1.4
  ac dec 1 1 10
  let x = real(v(dcx))
  let x = $sg*1.4 + ($sg*1.4 - x[0])
  alter vset dc = $&x
  ac dec 1 1 10
  let x = real(v(dcx))
  let x = x[0]
  echo "NOTE gain_ac: vod $&x V for vod = $sg x 1.4 V"
  let adb = db(abs(v(outp) - v(outn)))
  let x = adb[0]
  if $sg > 0
    set g14p = "$&x"
  else
    set g14n = "$&x"
  end
end
echo "RESULT gain14p_ac $g14p"
echo "RESULT gain14n_ac $g14n"
let x = $g14p
if $g14n < $g14p
  let x = $g14n
end
echo "RESULT gain_swing_ac $&x"
* swing: the 70 dB crossing by regula falsi (Illinois) on vset, each sign
foreach sg 1 -1
  * the bracket's low end: vod = 1.4 V when A >= 70 dB there, else vod = 0
  if $sg > 0
    set g14 = $g14p
  else
    set g14 = $g14n
  end
  if $g14 >= 70
    set a = 1.4
    set ga = $g14
    set da = 1.4
  else
    set a = 0
    set ga = $g0
    let x = abs($vod0)
    set da = "$&x"
  end
  let x = $ga - 70
  set fa = "$&x"
  set b = 2.0
  alter vset dc = $sg*2.0
  ac dec 1 1 10
  let x = abs(real(v(dcx)))
  let x = x[0]
  set db = "$&x"
  let adb = db(abs(v(outp) - v(outn)))
  let x = adb[0]
  set gb = "$&x"
  let x = adb[0] - 70
  set fb = "$&x"
  if $gb >= 70
    set sw = $db
  else
    repeat 5
      let x = $b - $fb * ($b - $a) / ($fb - $fa)
      set c = "$&x"
      alter vset dc = $sg*$c
      ac dec 1 1 10
      let x = abs(real(v(dcx)))
      let x = x[0]
      set dc = "$&x"
      let adb = db(abs(v(outp) - v(outn)))
      let x = adb[0]
      set gc = "$&x"
      let x = adb[0] - 70
      set fc = "$&x"
      if $fc * $fb < 0
        set a = $b
        set fa = $fb
        set ga = $gb
        set da = $db
      else
        let x = $fa / 2
        set fa = "$&x"
      end
      set b = $c
      set fb = $fc
      set gb = $gc
      set db = $dc
    end
    let x = $da + ($db - $da) * ($ga - 70) / ($ga - $gb)
    set sw = "$&x"
  end
  if $g0 < 70
    set sw = 0
  end
  if $sg > 0
    set swp = $sw
  else
    set swn = $sw
  end
end
echo "RESULT swing_p_ac $swp"
echo "RESULT swing_n_ac $swn"
let x = $swp
if $swn < $swp
  let x = $swn
end
echo "RESULT swing_ac $&x"
.endc
.end
