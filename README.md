# zosdlab

Graded labs for a microwatt switched-capacitor delta-sigma front end on IHP SG13G2
thick-oxide (hv) CMOS at 2.7 V: a 2-1 cascaded, fully differential, bottom-plate-sampled
modulator at fs = 2.5 MHz, OSR 125. A teacher fetches a lab's stub for a student, and
checks the student's folder against the lab's written spec over corners, mismatch and,
after layout, DRC, LVS and extraction. Each check prints one table: measured value, limit,
corner, pass or miss, score.

## Two commands

On a fresh machine of this workplace (Debian 13 with the EDA tools and $PDK_ROOT), set up
and run the main job, lab 5's reference through the grader at every corner, pre and post
layout:

    bash .ci/setup && zosdlab ref 5

Pass the tests (what CI runs, through `.ci/run`):

    make test

## The commands

    zosdlab list                         the seven labs, their state, how many rows hold
    zosdlab fetch 5 work/integ           copy lab 5's stub netlist and Magic script
    zosdlab check 5 work/integ [--corners tt,ss,ff] [--mc 30] [--post] [--keep N|all] [--out FILE]
    zosdlab check 5 work/a work/b ...    several students side by side, then a class table
    zosdlab check 5 --class work/week3   every folder in work/week3
    zosdlab ref 5 [--datasheet]          the reference, every corner, with --post
    zosdlab faults                       plant faults in the references; each must be caught
    zosdlab --help

`check` grades every corner of the spec unless `--corners` names fewer; then, or without
`--post`, the heading and the total say it is not a sign-off. It exits 0 when every gating
line passes, 1 on a miss, 2 on an error (a refused netlist, a broken layout script, no
kit, a tool). `--mc N` runs N mismatch samples at tt with fixed seeds (the table shows the
worst, with mean and sigma; a row that grades a statistic of the samples, as lab 2's offset
mean and sigma, sets its own count and prints that statistic, before and after layout). `--post` runs the student's Magic script, KLayout DRC with
the kit's antenna rules, KLayout and netgen LVS (pins by name, devices by size and
terminals), the guard-ring check (a closed p+ ring tied to vss around every MOS), the
matching check where the lab names matched groups (lab 2: the input pair's common centroid, the
mirrors' alternation), Magic extraction with wiring R and C (resistors below 1 ohm shorted), and
the benches again on the extracted netlist (lines
marked `post`, at the requested corners and at least the lab's post corners). Each run
starts once what it needs is made (the layout's checks while the slowest pre-layout benches
still run), on a pool of one worker a core (`ZOSDLAB_JOBS` caps it). Progress
goes to stderr; the last line says how many tool runs, the wall time and the summed tool
CPU time. Runs go to `DIR/.zosdlab/<time>-<pid>/` (for `ref` and `faults`, to `runs/`;
for a folder whose path holds a space, a quote or `$`, to `runs/checks/`): one folder a
run, nothing of the student's is written, the last 3 runs are kept (`--keep`). Ctrl-C
ends the whole run, every tool with it. Below the table, `plot:` lines name the pictures
gnuplot drew (SVG and PNG) from the tt runs, one a script of the lab's `plots/` (lab 1: the
conductance against the input over the reference's at 2.7 V and 1.5 V, and the spectrum of the
held samples; lab 2: the loop gains' Bode plot, the closed-loop step, the input noise; lab 5:
the integrator's two largest steps with the 0.1 % band, the spectrum of the held samples). A refusal or
an input error follows the table of what did run.

Each table opens with a summary, one line a row at its worst line with its margin, then
every line. Every gating row weighs the same: its score is shared among its lines (a row
met at 6 of 7 corners scores 6/7), and the total is the mean of the rows' scores; while a
binding row is unmet (UNMET.md) the total says it is not a sign-off. The table is also
written as `results.csv` and `results.json` in the run folder (docs/results.md gives the
schema; `--out FILE` writes FILE.csv and FILE.json too). Several folders, or `--class DIR`,
are graded side by side on one pool of workers: each folder's table, then a class table
(student, score, rows met, worst row with its margin, errors) and the class's wall time
against its tool CPU time over the cores; the exit is 0 when every folder was graded, 2
when one could not be. `ref N --datasheet` writes the lab's datasheet (markdown, the rows
at their worst corner); `make datasheet LAB=N` puts it in the lab's folder
(labs/5-integrator/datasheet.md).

Beyond one machine, `ZOSDLAB_LAUNCH` hands every tool run to a job engine: its words go
before the run, or in place of a `{}`. With Slurm, from a login node whose file system the
compute nodes share:

    ZOSDLAB_LAUNCH="srun --ntasks=1 --cpus-per-task=1 --quiet" ZOSDLAB_JOBS=64 \
        zosdlab check 5 --class /shared/week3 --post --out /shared/week3/results

and with GNU parallel over ssh: `ZOSDLAB_LAUNCH="parallel --will-cite -q -N0 --sshlogin
host1,host2 {} ::: 1"` (tests/tool/class.test runs a class through the same hook with
GNU parallel on this machine).

Every run is bounded by counts, never by seconds: devices in a netlist (lab.tsv
`max_devices`, 2000 unless set) and ten times that in an extracted netlist, the commands
and loop iterations of a layout script, the address space and the bytes of any file of one
tool run (`ZOSDLAB_MEM_MB`, 4096; `ZOSDLAB_OUT_MB`, 256); each says so in the table when
reached. A block with no device gives no points.

The grader refuses, before running anything, a student netlist that holds anything but
`.subckt`, X lines of the kit's devices (within their valid W and L, kit/ihp-sg13g2),
`.param` numbers and comments; it runs a student's Magic script in a safe Tcl interpreter
that offers only drawing commands. No student string reaches a shell: the tools get the
grader's own file names.

The kit: `PDK_ROOT` must hold `ihp-sg13g2`, else "nokit", exit 2. zosdlab runs every tool
with `PDK=ihp-sg13g2` whatever the shell names (this machine's shells start with another
kit's name); when the shell names another kit it says so once on stderr. `.ci/setup` puts
`zosdlab` on the PATH (a link in /usr/local/bin, or in `$ZOSDLAB_BIN`).

A lab not built yet has its rows, limits and hand analysis but no stub: `fetch` and
`check` say so, `ref N` prints its rows as `unmet` (exit 2). Every row not met yet stands
in UNMET.md with its reason.

## The tree

    bin/zosdlab             the launcher: runs lib/zosdlab/main.tcl in a process group of
                            its own, so that Ctrl-C ends every tool of the run
    lib/zosdlab/            the grader, one namespace a concern (zosdlab.tcl lists them);
                            nothing of one lab is in it
    lib/zosdlab/checks/     the kinds of check, one file a kind (netlist, build, extract,
                            ngspice, drc, lvs, ring, area); checks.tcl's header is their
                            interface: needs, steps, job, result
    lib/flow/               Magic, KLayout and netgen drivers the kinds run
    kit/ihp-sg13g2/         the kit as data: devices (terminals, CDL letter, Magic
                            generator, valid W and L), corner libraries, the kit's files
    docs/system.md          the converter every lab serves: supply, clock, references,
                            capacitors, swing; each lab's analysis starts from it
    docs/spec.md            every lab's rows in one table, with the stretch limits' reasons
    docs/lab-readme-form.md the form of a lab folder: what each file holds
    docs/results.md         the CSV and JSON a check writes, and the score rules
    labs/corners.tsv        the written spec's corners and RC pairs; labs/faults.tsv its
                            planted faults; labs/conditions.tsv what a row may set
    labs/<n>-<name>/        lab.tsv (settings), spec.tsv (rows as data), README.md (hand
                            analysis), analysis/ (decks that pin its coefficients),
                            tests/limits.tsv (cases at and just past every limit); once
                            built also stub/, ref/, benches/, checks/, plots/, faults.tsv,
                            datasheet.md and tests/*.test with their cases/
    tests/unit/             the grader's tests that run no EDA tool
    tests/tool/             the grader's tests with the tools (a throw-away lab among them)
    tests/cases/            inputs the grader's tests write themselves, each folder with
                            its expected file; tests/all.tcl runs unit, tool, then labs/*/tests
    tests/checks/           tools the labs' independent checks share (an ngspice raw-file
                            reader, the device-stress reader); tests/svg.tcl reads plots back
    UNMET.md                every row not met yet, with its reason; CI prints it

## Adding a lab

A lab is its folder: `labs/<n>-<name>/` with the files above (docs/lab-readme-form.md).
The grader reads its rows, runs each row's kind of check with the row's conditions over
the corner's, writes the benches' DUT line from the lab's pins, adds the reference blocks
it `uses` from other labs, draws its `plots/*.gp` and runs its `tests/*.test`; nothing in
lib/ names a lab. `make ref LAB=n`, `make bench LAB=n` and `make test-lab LAB=n` work for
any lab. A new kind of check (a Liberty view, a pattern test) is one file in
lib/zosdlab/checks/ with the header's procedures, and rows that name it.

## State

The first milestone is reached: every lab has its rows as data with the hand analysis
behind each limit (docs/spec.md sums them up; the stretch rows' limits are set there), and
the decks that pin the analyses' coefficients run in CI. Lab 1 (the three switches) is
built: reference netlist and Magic layout, benches over every corner and Monte Carlo, KLayout
DRC and LVS, netgen, extraction, post-layout benches, the conductance plots, planted faults
and cases just past its limits; every lab 1 row, the binding thd_th among them, holds at
every corner before and after layout (labs/1-switches/README.md). Lab 2 (the folded-cascode
OTA with its switched-capacitor CMFB) is built and laid out: reference netlist and Magic layout
(a common-centroid input pair, interdigitated mirrors with dummies), benches over every corner
and Monte Carlo, independent checks, plots, DRC, LVS, the ring and the project's matching check
(lib/flow/match_check.py), post-layout benches, the planted faults cascode_short, cmfb_open,
pair_broken, cascode_bridge and cmfb_tap_open, and cases just past its limits; every lab 2 row
holds at every corner before and after layout (labs/2-ota/README.md). Lab 5 (the first
integrator) is built and laid out whole: lab 2's OTA and two of lab 1's compensated switches
placed as cells (lab.tsv `uses`: the grader adds the used blocks' reference netlists to the
deck and draws their reference layouts first), S2, S4, the DAC and its logic, Cs and Ci in a
common-centroid array of 0.5 pF units with same-size dummies; DRC, LVS (hierarchical), the
ring and the array's matching rows; the binding ota_gain, ota_pm, int_settle, i_ota and
thd_th hold at every corner before and after layout and over 30 Monte Carlo samples
(labs/5-integrator/README.md); its stretch row area is over its limit (36 521 against 28 000
um2), and sndr_peak waits for lab 6, which is to read the extracted figures
(labs/5-integrator/extracted.tsv). The lab's former spine, the bottom-plate sampling branch,
is the grader's test vehicle (tests/labs/9-branch, seen only by the tests). The other labs
are not built yet; their rows, and lab 5's sndr_peak, stand in UNMET.md.
The first release is labs 1, 2 and 5 with the grader.

Packages: everything named in the mission is served here; Tcl 8.6 and tcllib come from
Debian (`.ci/setup` installs them), numpy from Debian's python3-numpy or the machine's
Python.
