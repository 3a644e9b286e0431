The test vehicle's reference layout (lab 9: tests/labs/9-branch/ref/branch.tcl) with harmless uses of the commands the layout driver checks for glob patterns appended: a 2-star string match, lsearch -exact, switch -exact (bodies in a proc's frame, one returning from it), info procs with a plain pattern. Each line errors if its result differs from plain Tcl's, so the build must pass (`built 1`) with the reference's bounding box and devices.
