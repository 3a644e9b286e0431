* Lab 9 (test vehicle) bench `dc`: S1 on-resistance and the sampling capacitance.
*   ron: S1 closed (phi1d = VDD), in and cbot both at vcm, 1 kHz AC drive on in;
*        ron = Re(V/I) through S1 (S2 and Cs carry no current: cbot is held).
*   cs:  both switches open, ctop held at vcm, 1 MHz AC on cbot;
*        cs = Im(I(ctop)) / (2 pi f): the transcapacitance cbot -> ctop.
* Results: RESULT ron <ohm>, RESULT cs <F>.
@LIBS@
.temp @TEMP@
.include @DUT@
.param vdd=@VDD@ vcm={vdd/2}

Vin   in    0 dc {vcm} ac 1
Vcb   cbot  0 dc {vcm} ac 0
Vct   ctop  0 dc {vcm} ac 0
Vp1   phi1  0 dc 0
Vp1d  phi1d 0 dc {vdd}
Vcm   vcm   0 dc {vcm}
Vss   vss   0 dc 0
@DUTLINE@

.control
set num_threads=1
* ron: S1 on, small-signal at vds = 0
ac lin 1 1k 1k
let ron = real(-1/i(vin))
if ron > 0
  echo "RESULT ron $&ron"
end
* cs: switches open, drive the bottom plate
alter vp1d dc = 0
alter vin ac = 0
alter vcb ac = 1
ac lin 1 1meg 1meg
let cs = imag(i(vct))/(2*pi*frequency)
let cs = real(cs)
if cs > 0
  echo "RESULT cs $&cs"
end
.endc
.end
