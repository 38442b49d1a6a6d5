Design review
=============

The plan was reviewed before design work from the specification and the plan alone. The table keeps each finding,
its fix, and the test or run that covers it. Where the covering test is not built yet, the finding stands in the
pending list.

.. list-table::
   :header-rows: 1

   * - id
     - failing case
     - severity
     - fix
     - covered by
   * - R1
     - PD lost at the falling edge before the controller samples it
     - blocking
     - PD held in a latch that the chain reset does not clear, cleared at the rising edge
     - not yet run (pending: phase_det at ss_cold and ff_hot, loop bench)
   * - R2
     - DAC matching and headroom at ss_cold 1.6 V
     - blocking
     - IREF feeds the DAC reference diode directly, lvt input pair and steering switches
     - integrator stacks measured at ss_cold 1.6 V (all margins above 0.26 V); bias and idac rows pending
   * - R3
     - residue read from VINT alone misses the summing-node charge
     - serious
     - read IN with VINT and include (C_F + C_PD + C_IN) times its change
     - tests/test_residue.py (frame ending on a packet); gain bench pending
   * - R4
     - the offset bench has no packet to scale its drift
     - serious
     - C_F calibrated by a known current in the same run
     - tests/test_residue.py (offset calibration); offset bench pending
   * - R5
     - frame 0 counted from rst_n includes the reset slots
     - serious
     - frame 0 starts on the first slot after INT_RST falls
     - pending (controller test)
   * - R6
     - the DAC bias settles long after a short reset
     - serious
     - INT_RST held for 256 slots
     - pending (loop bench from a supply ramp; bias bench exists but is not in CI)
   * - R7
     - the CI time rests on no measured run
     - serious
     - time the whole-channel deck at three corners
     - pending (no whole-channel run yet)
   * - R8
     - gain shares add up to exactly 2%
     - minor
     - dark current in the ideal count, total held under 1.8%
     - the readout's ideal count takes photocurrent plus dark current
   * - R9
     - a 50 pA pedestal puts the stretch rows out of reach
     - minor
     - pedestal of 20 pA within 6 pA
     - pending (bias bench not in CI)
   * - R10
     - integrator stability in reset never shown
     - minor
     - the stability bench includes the reset case
     - stability bench, reset case, every corner (70.4 degrees worst)
   * - R11
     - over-range recovery spills into the next frame unflagged
     - minor
     - over_range for a full frame and the frame after
     - pending (controller test)
   * - C1
     - random OTA offset across the 1 GOhm shunt can make the net zero-input current negative
     - serious
     - input pair of 80 um2 per device, 6.2 mV 3-sigma total offset by arithmetic
     - integrator_dc with 20 mismatch samples (1.92 mV sigma); offset mismatch run pending
