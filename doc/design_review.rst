Design review
=============

The architecture was reviewed before design work by reviewers who had only the requirements and the architecture.
Each finding below was worked on a concrete case and the architecture was fixed. A second reading of the architecture
added cases 12 and 13, and a review of the changes that followed added cases 14 to 18. A review of the parts planned
for SPEF, OpenSTA, timed paths and routed blocks added cases 19 to 23, and a review of the step rule, the batched
OpenSTA processes and the budgets added cases 24 to 26. The last column names the test or run of this
project that covers each case, or says that the part is not built yet, in which case the case stands on ``signoff/pending`` with
the part.

.. list-table::
   :header-rows: 1
   :widths: 4 40 8 24 24

   * - No.
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - 1
     - The loop of Fig. 4 (V = C·X, then G·X = V) builds the Hessenberg matrix of G⁻¹C = −A. For
       Y(s) = (1 + s)/(2 + s) at q = 2 the Arnoldi pole lands at +2 with M1 = −1/4, and every Arnoldi pole of
       ``long_m2`` is in the right half-plane.
     - serious
     - V = −C·X(k−1), so H belongs to A.
     - ``tests/test_reduction.py::test_arnoldi_one_port_pole_and_first_moment`` (pole −2, M1 = +1/4) and the
       equation (42) tests of ``tests/test_moments.py`` on both PRIMA and block Arnoldi.
   * - 2
     - AWE at the PRIMA order needs 2q moments per entry, with a Hankel condition of 1e16 or more on ``long_m2``,
       so no Padé model would be written on the nets that matter.
     - serious
     - AWE runs at its own orders (one to five poles) and plays back the highest below a condition of 1e14.
     - ``tests/test_awe.py::test_condition_just_past_and_under_the_limit`` (1.01e14 is recorded and not played
       back, 0.99e14 is played back), ``test_highest_order_is_played_back_above_a_failed_one`` and
       ``test_delivered_order_of_prima_on_long_m2`` (at q = 8 every entry of ``long_m2`` fails with a condition
       over 1e16). The CI study plays AWE back at five poles per entry on every net and reports its conditions at
       the PRIMA order.
   * - 3
     - Under the planted sign flip of the branch rows an RC net's Y(s) becomes −Y(s). The order search compares
       with the same wrong Y and passes, so only a missing value would show it.
     - serious
     - The catch is a value test of the stamp.
     - ``[[fault]] flip_current_rows`` in ``signoff/neroma_sky130.toml``, caught by ``tests/test_mna.py``, which
       prints ``stamp differs``.
   * - 4
     - A window of 10 × (ramp + Elmore) leaves out the driver, so at ss ``nand3_1`` falling into ``top_long``
       reaches the far end after the window closes.
     - serious
     - Window = 10 × (ramp + R_drive·C_total + largest Elmore delay), R_drive from Neroma's own lumped-load runs,
       doubled at most twice.
     - ``tests/test_stage.py::test_window_rule`` holds the rule against a sum on ``fork_m2`` with two receivers.
       The case is part of the CI study (``sky130A/ss/top_long/nand3_1/nand3_1/fall/50ps``), whose report gives
       its far-end delay and slew against the window.
   * - 5
     - A ``miss:`` row can outlive its miss, and a net that misses the order criterion can leave the gated sample
       with no row at all.
     - serious
     - ``neroma pending --check`` reads every row against the CI study.
     - ``tests/test_pending.py`` (stale row, unrun row, unlisted exclusion and accuracy row each fail), and the
       check itself in every CI run.
   * - 6
     - With a unit-norm b in the residue split, a state of ``long_m2`` sits near 2.4e−11 V, far below ``vntol``.
     - moderate
     - b = \|p\|·w/‖w‖ and c = u·‖w‖/\|p\|.
     - ``tests/test_realise.py::test_states_at_dc_are_port_sized`` and the ngspice AC runs of the written
       subcircuits in the same file.
   * - 7
     - ihp-sg13g2 has ``hrhc`` and ``lrlc`` extraction variants too, which the first plan missed.
     - moderate
     - Both kits pair slow with ``hrhc`` and fast with ``lrlc``.
     - Every net of both kits is extracted at the nominal, ``hrhc`` and ``lrlc`` variants and committed beside its
       recipe. ``tests/test_layout.py::test_ihp_long_m2_resistance`` holds ihp-sg13g2 ``long_m2`` at 440, 515 and
       365 Ω, ``test_corners_order_resistance_and_capacitance`` orders R and C of every net by variant, and
       ``test_extraction_regenerates_the_committed_netlist`` runs Magic on ``long_m2`` at ``hrhc``.
       ``tests/test_study.py::test_ci_sample_runs_both_kits_with_their_corners_and_variants`` pairs each corner
       of the CI sample with its variant.
   * - 8
     - A uniform 1 ps step over the 50 ns lossy-line run or a long ``kit_tables`` window breaks the 1 MB raw-file
       budget.
     - moderate
     - 1 ps maximum step in the stage and bus benches only, one fiftieth of the input ramp elsewhere.
     - The step rule is in the stage, lumped-load and lossy-line decks
       (``tests/test_paper.py::test_deck_steps_at_a_fiftieth_of_the_ramp``). ``results.csv`` carries each run's
       raw-file size, and the study report gives the largest per kit against 1 MB and the lossy line's against
       2 MB. ``test_full_line_run_stays_under_the_raw_budget`` holds the line's run under 2 MB, and a run is held
       to the points that fit 1.9 MB (``test_run_stopped_at_its_point_budget_is_read_to_its_last_point``).
   * - 9
     - The lossy-line verdict has no value when ngspice stops on a diverging Padé model.
     - moderate
     - The waveform up to the stop is read, and \|v\| > 2·VDD before 50 ns or the stop is unbounded.
     - ``tests/test_paper.py::test_one_pole_at_plus_1e9_is_unbounded`` and the tests of ``paper.bounded``: just
       past and just under 2·VDD, the excess on either port, after the stop, and a missing or garbled waveform,
       which has no value. ngspice stops the run at the first point past 2·VDD
       (``test_watched_node_stops_the_run_where_it_passes_the_level``), and a run that ngspice gives up is read
       to its stop (``test_run_that_ngspice_gives_up_is_read_to_its_stop``).
   * - 10
     - Two ports on one node, or two ports with no resistor path, make G singular and ``splu`` stops with no
       line named.
     - moderate
     - The reader rejects both and names the connection lines.
     - ``tests/test_parasitics.py`` with the inputs in ``tests/cases/parasitics/``.
   * - 11
     - Block moments in SI units underflow, so a moment test at high order compares zeros.
     - moderate
     - Moments in scaled time, each compared relative to its own norm.
     - ``tests/test_moments.py::test_equation_42_at_q_max`` on ``long_m2`` at q = 64 and
       ``test_si_moments_underflow_where_scaled_ones_do_not``. ``short_m1`` has 13 states, so q = 64 cannot be
       reached on it and its test runs at q = 8. At q = 64 the first unmatched moment of ``long_m2`` agrees to
       4e−13 as well, because its dominant poles are captured, so that test asks only for the matched ones. The
       next moment is shown to differ at the delivered order and at q = 8 on ``short_m1``.
   * - 12
     - A wide two-port RC wire (1 Ω, 50 fF, no resistor to ground) passes the entry criterion at q = N with a
       model that has no charge at all, because the common-mode vector has zero rows in Ĝ and B̂. A weak
       driver then loses most of the wire's delay.
     - serious
     - The order search starts at 2N and also requires the row sums of Ŷ(jω) to lie within 1 % of the full row
       sums at each frequency.
     - ``tests/test_reduction.py::test_order_search_starts_at_2n_and_checks_row_sums``, which shows the entry
       error within 1 % and the row-sum error above it at q = N on a 20-section line, and
       ``test_order_search_case_in_the_time_domain``. In that ngspice run, behind 5 kΩ, the full line's 50 % delay
       is 173.3 ps, the q = N model's is 0.0 ps, and the delivered q = 4 model's is 173.3 ps.
   * - 13
     - A strictly proper AWE fit of an RC driving-point admittance has a right-half-plane pole at every order
       (x = +3 at one pole on a uniform line), so every AWE playback would diverge.
     - serious
     - Fit q poles to (Yᵢⱼ − m0)/s from m1 … m2q and add m0 back as a direct term.
     - ``tests/test_awe.py::test_y11_of_a_uniform_line_is_stable`` (left half-plane poles at one to five poles on
       ``long_m2``, the one-pole fit at x = −15 within 1 %) and ``test_two_pole_pade_of_the_closed_form``.
   * - 14
     - AWE on the paper's lossy line at five poles has a Hankel condition of 1e19 or more when the moments are
       scaled at 2π·50 GHz, so it would be recorded as a failure and the Padé passivity verdict never computed.
       Scaled at 1 GHz the same model has a condition of 3e8.
     - serious
     - Each entry's moments are scaled by that entry's own rate before the Hankel matrix is formed, and the limit
       of 1e14 is judged after that scaling.
     - ``tests/test_awe.py::test_condition_is_taken_at_the_entry_rate`` holds the rule on an entry at 1e-11 s and
       at 1 s, and ``tests/test_paper.py::test_awe_fits_five_poles_to_every_entry_below_the_limit`` fits the lossy
       line at five poles per entry below the limit. The study report gives its worst condition.
   * - 15
     - The check that the first unmatched block moment differs fails on correct code at high order, because on
       ``long_m2`` that moment agrees to 2e−13 once q ≥ 16, and ``short_m1`` is smaller than q_max.
     - serious
     - The check runs at the delivered order or below 4N. At q_max only the matched moments are asked for.
     - ``tests/test_moments.py::test_equation_42_at_the_delivered_order`` and ``test_equation_42_at_q_max``.
   * - 16
     - A magnitude limit on the eigenvalues can't tell the infinite eigenvalues of the reduced pencil from real
       poles far above the band, and a full-rank Ĉ can hold stable pairs (−1.5e16 ± 2.3e20j) whose terms are
       200 times ‖Ŷ‖ and cancel in the band. Judging the pencil's own eigenvalues failed passive models.
     - moderate
     - The record judges the model as realised. One split, with its limit at 1e−6 of ‖(G + s0·C)⁻¹C‖, gives the
       poles, the polynomial part D + sE and the subcircuit. The split is checked against the pencil in its Schur
       basis at three frequencies, and E must be symmetric and nonnegative definite.
     - ``tests/test_realise.py::test_split_limit_just_past_on_each_side``, ``test_split_of_a_rank_deficient_c``
       and ``test_split_of_a_full_rank_c_with_a_far_pair``, and ``tests/test_passivity.py::test_record_judges_the_split_not_the_pencil``
       and ``test_realised_e_must_be_symmetric_and_nonnegative``.
   * - 17
     - Dropping zero-valued capacitors shrinks the Krylov space below the MNA size (a 20-segment line with seven
       zero capacitors has 23 states and a Krylov dimension of 16). At q = 18 the new block is 3.7e−14 of its norm,
       and a basis that keeps it is no longer orthonormal, so the block Arnoldi model is off by 95 times the entry
       scale.
     - moderate
     - A column is deflated when it falls below 1e−12 of its own norm before orthogonalisation. A net whose
       Krylov space closes within the order search is delivered as itself.
     - ``tests/test_reduction.py::test_krylov_space_closes_past_its_dimension`` (16 columns at q = 18, X
       orthonormal to 1e−12, block Arnoldi within 1e−6 of the full Y), ``test_deflation_just_past_its_limit`` and
       ``test_deflation_is_judged_per_column``.
   * - 18
     - With a row for every receiver port, the quiet victim of the bus never crosses 50 %, so its delay and slew
       have no value on any bus case. A worst-case pick over rows that hold ``nan`` depends on their order in
       Python (``max(nan, x)`` is nan, ``max(x, nan)`` is x).
     - moderate
     - Rows carry a role. Delay and slew are figures of the switching receivers and glitch is the victim's, and
       a missing value counts as the worst wherever it stands.
     - ``tests/test_stage.py::test_report_worst_in_both_orders_and_nan_first`` and
       ``tests/test_passivity.py::test_sweep_counts_a_missing_value_as_the_worst_first_or_last``. Every sink of a
       single net is a row (``tests/test_stage.py::test_every_sink_is_a_row``). On the bus the aggressor's row is
       judged on delay and slew and the victim's on its glitch alone
       (``tests/test_bus.py::test_a_victim_row_is_judged_on_its_glitch_alone``,
       ``test_worst_glitch_counts_a_missing_value_first_or_last``), and the ``bus`` bench prints each role's figures
       (``test_bus_bench_prints_each_figure_by_role``).
   * - 19
     - One OpenSTA process for every calculator loses every figure of a stage, because ``report_dcalc`` under
       ``ccs_ceff`` ends in a segmentation fault on ``buf_2`` and on ``sg13g2_buf_4``. ``prima`` and ``ccs_ceff``
       fall back to ``dmp_ceff_elmore`` with no message, since neither kit has current-source tables. A SPEF node
       named ``w:n1`` draws a warning per node, and ``arnoldi`` then crashes.
     - serious
     - One OpenSTA process per calculator, the fallback decided from the Liberty and named, and internal nodes
       written as ``NET:k``.
     - The node names: ``tests/test_spef.py::test_written_spef_reads_back_the_same`` (internal nodes ``NET:k``) and
       ``tests/test_sta.py::test_colon_node_name`` (a ``w:n1`` node draws a warning that names the file and fails
       the check). The calculators: ``tests/test_sta_timing.py``, where
       ``test_every_launched_calculator_times_a_written_stage`` runs ``dmp_ceff_elmore``, ``dmp_ceff_two_pole``
       and ``arnoldi`` on a written stage of each kit, each in its own process, and expects every pin's figures;
       ``test_kit_liberty_launches_no_current_source_calculator`` and
       ``test_current_source_tables_decide_the_launch`` decide the fallback from the Liberty;
       ``test_current_source_calculators_fall_back_on_a_kit_liberty`` shows ``ccs_ceff`` and ``prima`` giving
       ``dmp_ceff_elmore``'s figures on sky130A; ``test_a_warning_on_the_written_spef_fails_the_step`` fails the
       step on a ``w:n1`` node. ``tests/test_sta_bench.py::test_fallback_rows_name_it_and_have_no_figure`` writes
       the rows of the calculators not launched as ``nan`` with the fallback named. The runner takes no
       ``report_dcalc``, so the segmentation fault of this case is not reached.
   * - 20
     - With only the played-back net in the SPEF, ``report_parasitic_annotation -report_unannotated`` finds the
       input port and each receiver output unannotated, and ``report_annotated_delay`` counts SDF arcs, so it
       shows 0 of 5.
     - moderate
     - The SPEF also holds the input net and each receiver's output net with its 5 fF as a ``*CAP``, and
       ``report_annotated_delay`` is dropped.
     - ``tests/test_sta.py::test_written_stage_is_clean`` (a stage of each kit and the sky130A bus, no unannotated
       driver), ``test_missing_output_net`` (an output net taken out is found) and
       ``tests/test_spef.py::test_stage_spef_holds_every_driver_net``.
   * - 21
     - ``report_checks -path_delay max -from [get_ports in] -to [get_pins rcv/A]`` prints "No paths found." with
       exit status 0, because a cell input is no endpoint and the design has no clock.
     - moderate
     - ``report_checks -unconstrained -rise_from … -through [get_pins LAST/A]`` and ``-fall_from``, reading the row
       of ``LAST/A``, and "No paths found" fails the step.
     - The path bench's OpenSTA step on both edges of both kits:
       ``tests/test_sta_path.py::test_every_launched_calculator_times_the_path_through_the_last_gate`` (a row of
       ``last/A`` with the expected edge under each calculator that is launched) and
       ``tests/test_path.py::test_opensta_rows_of_the_path_on_both_edges``. ``tests/test_sta_path.py::test_a_broken_report_fails_the_step``
       holds "No paths found", a missing or doubled section, no row of ``last/A`` and a wrong edge there, each
       failing the step. ``test_the_path_to_the_inverter_times_as_a_stage`` reads the arrival at ``inverter/A``
       against the same stage timed alone.
   * - 22
     - OpenRCX lists every coupling capacitor under both nets (all 3430 in sky130hd ``gcd``). Reading two nets as
       one network doubles the coupling, while a writer that lists it once passes its own round trip but gives
       OpenSTA's second net no coupling.
     - serious
     - Each node pair is kept once on reading, and differing values are an error. Each coupling is written under
       both nets.
     - ``tests/test_spef.py::test_gcd_pair_keeps_each_coupling_once`` (a coupled ``gcd`` pair of each kit),
       ``test_small_pair_reads_its_coupling_once``, ``test_differing_coupling_names_both_lines`` and
       ``test_opensta_sees_the_coupling_of_both_nets`` (OpenSTA's wire capacitance of both written nets, each with
       its coupling, to 1e−4).
   * - 23
     - A flip-flop's Q has the function ``IQ``, so the sensitising rule finds no assignment for a flip-flop receiver
       and leaves out every clock net's sinks (43 of 519 nets in sky130hd ``gcd``, 78 of 442 in ihp-sg13g2).
     - moderate
     - The function rule applies to drivers only. A receiver's other inputs are held at a fixed level, with clear
       and preset inactive.
     - Not built yet (``todo:qualify``).
   * - 24
     - The step rule cannot halve every run. A run costs about 0.3 s of model loading plus 0.15 ms a point (27 102
       points in 4.4 s and 5 432 in 1.1 s on sky130A ss ``top_long``), and half the CI windows are under 4 ns, where
       max(1 ps, window / 5 000) is still 1 ps.
     - serious
     - Every run of one comparison steps at most max(1 ps, window / N), with N the fewest points a window that keeps
       every full-net delay and slew of the CI sample within max(0.05 %, 0.02 ps) of the same figure at a fixed
       1 ps step, and every glitch within 0.1 mV. The budget states the measured gain.
     - The step study of run ``ci`` at commit 5942550 (Step study, under ``doc/``): N = 3000 meets the agreement,
       with the worst delay at 0.0054 of its share bound, and gives the full-net runs 1.79x in CPU time.
       ``tests/test_steps.py`` holds the rule on each side of window / N = 1 ps, one stage
       (``test_one_stage_at_the_rule_and_at_the_fixed_step``) at both steps within the agreement, and the
       agreement just inside and just past each limit.
   * - 25
     - The whole-CI budget does not close on the architecture's own figures. The study and signoff were measured at
       different commits, the rest of CI was never stated, and with a gain of 1.3 to 1.5 the total reaches 44 to 53
       minutes, so a slow day passes 60.
     - serious
     - The budget is 45 minutes on two cores with OpenSTA and paths, and each step of CI is measured and stated. The
       study taking the benches' full-net and PRIMA rows is planned as a second lever.
     - ``.ci/run`` prints the time of each step and the ngspice decks of the study and each signoff run. The clean-clone
       runs of commits 510a39d and 37e7083 side by side, each on two cores (README, CI), took 662 s and 927 s. The
       second lever is not built, since the measured CI leaves about 34 minutes of the 45 for OpenSTA and paths.
   * - 26
     - A cap of three restarts per calculator and corner loses a corner. ``ccs_ceff`` crashes on every buffer-driven
       stage, so the fourth crash ends the process and the stages after it get no row at all.
     - serious
     - One retry per stage alone, and ``nan`` with the signal only where it crashes alone. Every stage without a
       figure is a ``nan`` row with its reason, ``ccs_ceff`` and ``prima`` are not launched without current-source
       tables, and the Liberty's warnings are counted once per file.
     - ``tests/test_sta_timing.py::test_a_calculator_that_crashes_on_every_third_stage``: a stub of ``sta`` killed
       by SIGSEGV on every third of 20 stages, alone or shared, gives 13 stages with figures and 7 without, each
       with the signal, in 8 shared processes and 7 alone. ``test_a_stage_that_crashes_only_when_shared_is_timed_alone``
       takes a stage's figures from its run alone. ``tests/test_sta_bench.py::test_a_crashed_stage_has_nan_rows_with_its_reason``
       and ``test_liberty_warnings_are_kept_once_per_file``.
   * - 27
     - Written AWE model of net143 draws 20.8 nA at DC; its record judged unrounded values.
     - moderate
     - Pole terms vanish at DC; record reads the cards.
     - ``tests/test_awe_written.py``, ``tests/test_realise.py::test_record_judges_the_cards_not_the_floating_point_model``.

The skip-orthogonalisation fault was also worked in the review. Skipping the step of the first new block against
the first block leaves X spanning the same Krylov space, so PRIMA's matched moments survive it, while the block
Arnoldi model, which uses H, loses M0. The patch ``tests/faults/skip_orthogonalisation.patch`` is a ``[[fault]]``
of ``signoff/neroma_sky130.toml``. Under it ``tests/test_moments.py`` prints ``block moments differ`` for block
Arnoldi at the delivered order of ``long_m2`` (q = 8, M0 off by 0.65 of its norm) and at q = 8 on ``short_m1``.
