# Controller co-simulation with Icarus

The controller was first run in ngspice through `d_cosim` with Icarus Verilog (`simulation="ivlng"`). The
transient stopped at random: ngspice's main thread and the VVP thread both waited in `pthread_cond_wait` (seen with
gdb in `cr_yield_to_sim` and `run_vvp`), so neither ever ran again. With both threads pinned to one core
(`taskset -c 5`) the same 20 us deck hung in 10 runs out of 10, and on a loaded machine in 8 of 12. The shim hands
control between the threads with bare condition signals and no predicate, so one lost wake-up stops both. A
conversion run takes thousands of such hand-overs, so the hang is near certain there.

The controller is therefore built as a shared library with ngspice's `vlnggen` (Verilator) and loaded by `d_cosim`
directly, which runs in ngspice's own thread. No hang was seen in any run since.

Two facts of the Verilator shim shaped the wrapper `rtl/halis_cosim.sv`:
- The shim tests output bits with `1 << i` on an `int`, so bit 31 and above of a port read wrongly. Each port of
  the wrapper is therefore at most 20 bits wide.
- The shim lists the ports in the order of Verilator's header, which put `code` ahead of `out`. `tools/vlbuild.sh`
  checks that order after every build and fails if it changes, because the decks' `d_cosim` lines rely on it.
