Flow
====

Design
------

sar_trim is taken from rtl/sar_trim.sv to a routed and extracted layout by the stock
OpenROAD-flow-scripts flow on the sky130hd platform. flow/run.tcl runs the flow in a work
folder outside the source tree (build/flow by hand, the bench's own folder under signoff),
then times the routed layout in a second OpenROAD session (flow/timing.tcl), and prints three
figures.

==================== ====================================================================
Figure               Meaning
==================== ====================================================================
setup_slack_ns       worst setup and recovery slack over the slow and fast corners
hold_slack_ns        worst hold and removal slack over the slow and fast corners
route_violations     the detailed router's violation count after its last iteration
==================== ====================================================================

A failed make step, a missing 6_final.odb or SPEF, or a line that is missing or does not
parse ends the script with a non-zero exit and no figure. The figures are read by the bench
flow in signoff/veesub.toml (rows flow_setup, flow_hold and flow_violations), which runs once,
with no analog corner.

The flow's ``make lvs`` is not run, because it fails as installed. When it was tried once on
the routed layout, KLayout stopped while reading the netlist that the flow joins from the
design and the platform's CDL ("Pin count mismatch between circuit definition and circuit
call: 6 expected, got 7").

Settings
--------

The configuration is flow/config.mk. Settings that differ from the platform's defaults:

========================== =============================== ==========================================
Variable                   Value                           Reason
========================== =============================== ==========================================
CORNERS                    slow fast                       the flow repairs both corners at once
SLOW_LIB_FILES             sky130_fd_sc_hd ss, 100 C,      these two views span 1.60 to 1.95 V and
                           1.60 V                          -40 to 100 C, which holds the front-end's
FAST_LIB_FILES             sky130_fd_sc_hd ff, -40 C,      corners (1.7 to 1.9 V, -40 to 85 C)
                           1.95 V
HOLD_SLACK_MARGIN          0.1 ns                          hold is repaired to a margin, so the
                                                           routed and extracted slack stays positive
SKIP_CTS_REPAIR_TIMING     1                               timing is repaired in the hook instead
POST_CTS_TCL               flow/post_cts.tcl               sets clock_tree_built, reads the SDC again,
                                                           repairs timing and legalizes
SAR_TRIM_SDC               flow/sar_trim.sdc               the SDC's path for the hook, where
                                                           SDC_FILE is no longer set
ABC_CLOCK_PERIOD_IN_PS     125000                          the flow otherwise looks for a literal
                                                           period in the SDC
CORE_UTILIZATION           30%                             gives a 46.79 um square die
NUM_CORES                  1                               one core a bench run (set by flow/run.tcl)
========================== =============================== ==========================================

The flow's own Verilog reader (Yosys read_verilog -sv) reads sar_trim.sv without a warning
and is kept. read_slang (SYNTH_HDL_FRONTEND = slang) was tried once and gave 53 cells instead
of 55, with the same 13 registers.

The hook exists because the port budgets count from the mean clock arrival at the registers.
Before the tree they are plain input and output delays on clk. Once the tree is built, the
SDC is read again with clock_tree_built set, and each budget gets the register clock pin
nearest the mean arrival as its reference pin, before the hold and setup repair.

Constraints
-----------

flow/sar_trim.sdc holds the following.

==================== ======================================================================
Constraint           Value
==================== ======================================================================
clk                  125 ns (8 MHz), propagated once the tree is built
derate               0.95 early, 1.05 late, on cells and nets
start, cmp, rst_n    input delay 0 ns (min) to 25 ns (max) after the mean clock arrival
trim, det_rst,       output delay 0 ns (min) to 25 ns (max) after the mean clock arrival
strobe, done
drivers              sky130_fd_sc_hd__buf_4 on every input, clk included
loads                20 fF on every output
==================== ======================================================================

Timing
------

flow/timing.tcl runs through the flow's ``make run`` with the flow's variables. It reads
both Liberty views, 6_final.odb and 6_final.spef (OpenRCX with the platform's rules, one RC
corner used at both Liberty corners), sources the SDC with clock_tree_built set, and reads
the SPEF again, because the SDC's set_load leaves the port nets mistimed until it is read
once more. Recovery and removal on the asynchronous reset count as setup and hold.

Results
-------

The figures below come from the routed and extracted layout, in ``make flow`` on 2026-12-24
at commit 33f3a88 with this flow's files added, and equal those of the bench flow in
``signoff run signoff/veesub.toml --only spec -j 2`` on the same day, where the three rows
passed.

================================ ============ ============ =====================================
Figure                           slow         fast         Worst path, worse corner
================================ ============ ============ =====================================
setup slack                      35.724 ns    36.899 ns    reset_armed (falling edge) to det_rst
hold slack                       0.368 ns     0.145 ns     start to start_last
================================ ============ ============ =====================================

The worst setup path is the half-cycle path from the falling-edge register reset_armed to the
det_rst output, against the 25 ns output budget. The worst hold path is the start input into
its first register, which the repair holds near the 0.1 ns margin. The detailed router ended
with 7, 4, 5 and 0 violations in its four iterations, so route_violations is 0.

Synthesis gives 55 cells (601.8 um2), 13 of them registers, two on the falling edge. The
routed layout holds 68 cells besides 25 tap cells and 188 fillers (773.2 um2 of cells in a
1801.7 um2 core). The flow added 3 clock buffers and a dummy clock load, a buffer at each port
but clk, a hold buffer on rst_n and one placement buffer.

``make flow`` took 80 s of wall time and 80 s of CPU (70 s user, 10 s system) on one core.
The bench took 80 s inside the signoff run.
