Supply rejection gave no value in CI
====================================

Symptom
  The CI run of the commit before the one that fixed this failed on the specification check. Every ``stage_psr`` run, at every corner and sample, printed ``shift_uv`` and then stopped its control block with ``Error: indexing a scalar (residual)``, so signoff took the run as failed and the ``supply_rejection`` row had no value. The same runs had been read as met (18.6 to 66.2 uV at tt) from their logs, not from signoff's verdict on the row.

Cause
  The deck kept the reset residual in a one-element vector made before the first ``tran``. ngspice treats a vector of length one as a scalar, which cannot be indexed, so ``1e3*residual[0]`` failed after the figures had already been printed.

Fix
  The residual is kept in an ngspice variable (``set residual_text``), which outlives the plot of the run that made it. A rerun of the eight ff_hot samples (``signoff sim signoff/readout.toml stage_psr --corner ff_hot --samples 8``, before the fix) showed the same error on all eight. Figures of a bench are now read from signoff's own row lines, never from a log alone.
