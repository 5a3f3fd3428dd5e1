Design review
=============

The plan was read by reviewers who had no part in it, working by hand from the requirements and the
plan. Each fault below has the case that breaks the first plan, its severity, the fix we took (or why
there is none), and the run that covers it. Results are from the schematic at the typical corner
(tt, 1.8 V, 27 C) unless a corner is named, and each names its bench. The corner runs (ss_cold,
ff_hot) are owed to the next step, and the rows say so where they are not run yet.

.. list-table::
   :header-rows: 1
   :widths: 5 30 10 25 30

   * - id
     - failing case
     - severity
     - fix
     - run and result
   * - R1
     - Comparator pair A in pfet_01v8 with its gates near 0.3 VDD is subthreshold at ss_cold, so
       pair A has almost no gain against pair B and the code reads about 3.
     - breaks channel_code
     - Both pairs of the difference stage are pfet_01v8_lvt, with their common mode near VC.
     - RESULT_R1
   * - R2
     - A squarer biased from the constant-gm reference loses overdrive at ss_cold (about 0.11 V),
       the copy pfet drops into weak inversion and the parabola residual reaches about 4 % FS.
     - breaks square_law_error
     - The x common mode (VCMX) comes from the overdrive replica, so M1 to M4 keep VOV at every
       corner. The reference only biases VCMY, VC and the comparator.
     - RESULT_R2
   * - R3
     - At ss_cold and +100 mV there is no room for a fixed y bias: the upper edge of M5's gate
       window falls below VSS.
     - breaks square_law_error, fvf_phase_margin
     - y is AC-coupled and biased at VCMY, a pfet_01v8 replica of the window's upper edge less 0.1 V.
       M7 and M10 are wide.
     - RESULT_R3
   * - R4
     - The replica with M_b = 4 W and a 1:1 mirror gives I_rep = 4 K_a VOV^2, not 2.25, and M_b's
       source at VOV adds body effect, so the tt code falls to 23 to 34.
     - breaks channel_code_typical
     - M_b = 4 W_a with its body on its source (deep n-well), Vov_a = 2 VOV, and the ramp units and
       C_r are sized from I_rep = 4 K_a VOV^2.
     - RESULT_R4
   * - R5
     - With M5's gate rising with M1's current, node X moves by 1.17 V per volt of input and M7's
       current swings 11 to 1, so M5 or M7 leaves saturation at one end of the sweep.
     - breaks square_law_error, fvf_phase_margin, bandwidth
     - Opposite-phase y drive. Note that the product is a square only when both DFVFs see the same
       y difference, so the opposite phase can hold for one DFVF alone. In the other, node X moves
       about V/2 (1 + Vov_p/Vov_n) and its M10 current spans about 0.6 to 4.6 I_q, so M7 and M10
       are sized for the larger current.
     - RESULT_R5
   * - R6
     - A resistor divider on each output puts the ratio mismatch straight into the offset (5.6 % FS
       at 3 sigma).
     - breaks output_offset
     - One R_L from each output to a shared node VC held by a follower, so resistor mismatch changes
       only the gain.
     - RESULT_R6
   * - R7
     - Offset with pfet-sized matching area makes node X slow, so bandwidth and phase margin fail
       together.
     - breaks bandwidth, fvf_phase_margin
     - The matching area goes into the nfets (their gates load only the x source), the pfets stay
       near 700 um2 and I_q is about 45 uA.
     - RESULT_R7
   * - R8
     - The direct x path is faster than the FVF path, so a 1 MHz residual reaches the filter and a
       single pole leaves up to 9 codes of phase-dependent error.
     - breaks model_agreement
     - Two RC sections in the filter. The channel reads four consecutive frames (see C3 below).
     - RESULT_R8
   * - R9
     - From the x input with y at 50 mV DC the response rises before it falls, so a -3 dB search
       from x passes while the product is wrong.
     - risk to bandwidth
     - The row drives y with x at 50 mV DC. The x response is printed as f3db_x_mhz.
     - RESULT_R9
   * - R10
     - The fixes of R6 and R7 raise the supply current.
     - risk to analog_power
     - Budget of 320 uA (0.58 mW at 1.8 V).
     - RESULT_R10
   * - R11
     - The copy pfet at -100 mV with Vov_p = 0.2 V sits at about 33 mV of overdrive.
     - breaks square_law_error
     - Vov_p about 0.3 V, least overdrive of every core device at least 80 mV over the sweep.
     - RESULT_R11
   * - R12
     - Comparator pair B with its gates near VSS leaves its load in triode, so its gain rises along
       the ramp and the two ranges see different gains.
     - breaks channel_code, range_ratio
     - RAMP resets to VREF and pair B compares RAMP with VREF, at pair A's common mode.
     - RESULT_R12
   * - R13
     - A replica with M_b = 9 W runs in weak inversion, so its current drifts with temperature
       while the squarer's does not.
     - risk to channel_code
     - M_b = 4 W (R4).
     - RESULT_R13
   * - R14
     - At zero or negative input CMP is high through reset, and a count that stops on an edge reads
       127 (or 126 after the synchroniser), so an idle channel reports full power.
     - risk to the AGC, no locked row
     - Code 0 when the synchronised CMP is high on the last reset clock, count clamped, window
       lengthened by the synchroniser latency.
     - RESULT_R14
   * - R15
     - A long-L reset switch injects a pedestal of about 5 mV (5 codes wide, 21 narrow).
     - breaks range_ratio if not cancelled
     - Short-L reset switch with a half-size dummy, and the range bench takes slopes between two
       levels so the pedestal cancels.
     - RESULT_R15

Second review of the plan
-------------------------

A second reading found three more cases. Each held for the plan.

.. list-table::
   :header-rows: 1
   :widths: 5 30 10 25 30

   * - id
     - failing case
     - severity
     - fix
     - run and result
   * - C1
     - A 100 mV differential DC input (the definition of code 127) reads about 0, because the y
       coupling (R_b C_c = 20 us) blocks DC. Low tones are lost too (a 2 kHz tone keeps about 6 %
       of its in-phase product).
     - breaks the definition of full scale; no locked row sees it
     - RESULT_C1_FIX
     - RESULT_C1
   * - C2
     - At ss_cold with VC at 0.4 VDD, a 50 kHz full-scale tone moves the filtered outputs by
       +-0.18 V of common mode, which the filter passes, so pair A leaves its common-mode range.
     - breaks channel_code at ss_cold
     - VC is a fixed level near 0.55 V, not 0.4 VDD, so pair A keeps its tail margin with the full
       common-mode swing.
     - RESULT_C2
   * - C3
     - The channel bench read one frame, so it saw one input phase. The 4.25 us frame moves a 1 MHz
       input by 90 degrees, and at ff_hot the code can fall below 40 at some phases. The code budget
       also left out the y coupling ratio (about 0.9).
     - breaks channel_code at ff_hot
     - The channel bench reads four consecutive frames and reports the code furthest from 65. The
       ramp is set with the coupling ratio included.
     - RESULT_C3
