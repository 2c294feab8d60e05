LOGAB: cases from the second review of the plan
================================================

Cases that held for the plan, in the project's words, with what was done.

Case 1: the residual row passed with a dead shorting switch
------------------------------------------------------------

The plan's residual bench started the electrode at 0 V and ran one nominal pulse. A
pulse at the plan's systematic imbalance leaves under 1 mV on the 0.1 uF electrode
without any shorting, so a switch stuck open, far too resistive or never driven would
still pass the 1 mV row, and no other row measured the switch. A real part at the 5 %
mismatch limit leaves 3.75 mV after each pulse.

Done: ``benches/residual.sp`` runs three equal channels from one sequencer, with
electrodes starting at 0 V, +3.75 mV and -3.75 mV; ``residual_mv`` is the largest final
magnitude of the three (``meas/bench_residual.py``). The planted fault
``tests/faults/short_never_on.patch`` (the switch's gate tied to vdd) must make
``spec:residual`` fail; it is a ``[[fault]]`` of ``signoff/logab.toml``.
