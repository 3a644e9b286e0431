* Lab 2 check `step_wave`: bench step's run again, its waveforms written for checks/step.tcl
* What: a control block only. tests/benches.test renders bench step for the corner and puts this
* block in place of the bench's own (from .control to the end), so the circuit is the bench's,
* and it holds this tran line to the bench's. ngspice measures nothing here: it writes v(outp),
* v(outn), v(bp) and v(bn) at every time point to step.raw (binary), which checks/step.tcl reads
* (the edges found from the drive).
* Results: RESULT step_points <count> (time points written).
.control
set num_threads=1
set filetype=binary
save v(outp) v(outn) v(bp) v(bn)
tran 0.2n 700n 0 0.2n
write step.raw v(outp) v(outn) v(bp) v(bn)
let np = length(time)
echo "RESULT step_points $&np"
.endc
.end
