Whole-circuit runs stopped on a time step too small
===================================================

Symptom
  Whole-circuit transients stopped with "Timestep too small ... trouble with node stp" at times that moved with the simulator settings and with the length of the run, often within the first microsecond.

Cause
  Several, found one at a time:

  - The operating point at ss_cold did not converge (gmin and source stepping both failed), and ngspice's transient fallback then failed too.
  - With the step capped only by the print step (61 ns), the simulator took the 200 ns power-up ramp in a few steps and Newton failed when the devices turned on part way up. Long steps after quiet stretches failed in the same way at slot edges.
  - Gear integration with loose voltage and current tolerances (vntol 1e-5, abstol 1e-10) failed at the CLK pin and inside clkgen. Trapezoidal integration at reltol 1e-3 or 2e-3, with chgtol 1e-15, did not.
  - The CLK pin was a stiff node: 50 Ohm into 1 pF is a 50 ps time constant, against steps of up to 2 ns, and trapezoidal integration rings on such a node instead of damping it. clkgen alone, with the step capped at 2 ns, stopped at 3.3 us with a 1 pF pin and at 0.61 us with 4 pF, and ran 40 us without a fault when the pin was driven straight from the source or carried 10 pF.
  - STP is the first node of the deck, so ngspice named it whichever node failed.

Fix (partial)
  The benches start from power-up: VDD and the references ramp from zero in 200 ns, so the operating point is the trivial one at zero supply, and RST_N is released half a frame later, midway between clock edges. The CLK pin carries 10 pF for its pad, bond wire, package and board, which keeps its time constant at 0.5 ns. The configuration uses trapezoidal integration at reltol 2e-3 with chgtol 1e-15, and the transient step is capped at 2 ns.

  With a 10 ns cap the offset bench's power-up, which had failed at 55 ns, ran through 6 us, but the offset bench still stopped at 19.65 us on both mismatch samples, the conv_m16 and conv_p16 runs at tt stopped at 23.2 us and 11.7 us, and the 10-frame run at ss_cold stopped at 2.69 us (on a falling CLK edge, with or without rshunt = 1e12 and with Gear). The same ss_cold run finished its 10 frames with the cap at 2 ns, and got past 9.7 us at reltol 1e-3 with the cap at 10 ns. No whole-circuit run of calibration length has finished yet, so the fix is not shown to hold over a full run.

  With the 10 pF pin, ``benches/loop_forced.sp`` (the core with the logic levels forced) still stopped at 6.23 us at tt, at the start of slot A. That is where the StrongARM regenerates on int2's output, which is often near zero in conversion. It has not been shown to be the cause, and it is the next place to look.

