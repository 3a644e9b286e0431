* Lab 2 check `cm_wave`: bench cm's run again, its waveforms written for checks/cm_err.tcl and
* tests/checks/vstress.tcl
* What: a control block only. tests/benches.test renders bench cm for the corner and puts this
* block in place of the bench's own (from .control to the end), so the circuit is the bench's
* (the OTA clocked in the hard-wired phi2 network, vod stepping +1, 0, -1, 0 V a period each),
* and it holds this tran line to the bench's. ngspice measures nothing here: it writes every node
* voltage and source current to wave.raw (binary, ~35 MB: every time point, the models' internal
* nodes too) and its own flattened netlist to listing.txt (`listing expand`: every MOS with the
* nodes of its d g s b). checks/cm_err.tcl reads the clocks, the drive and the outputs;
* tests/checks/vstress.tcl (it reads any such run folder) every device's nodes.
* Results: RESULT wave_points <count> (time points written).
.control
set num_threads=1
set filetype=binary
listing expand > listing.txt
tran 0.5n $&tend 0 0.5n
write wave.raw
let np = length(time)
echo "RESULT wave_points $&np"
.endc
.end
