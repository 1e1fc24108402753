Design review
=============

The plan was reviewed twice before the circuit was built, by hand analysis and with an ideal
difference-equation model; no circuit was simulated in either round. The table keeps each failing
case, its severity, what was done about it, and the test or run that covers it. "Not built yet"
names the part that will carry the check; such cases also stand in ``signoff/pending``.

First round
-----------

.. list-table::
   :header-rows: 1
   :widths: 6 8 30 30 26

   * - id
     - severity
     - failing case
     - fix or reason for none
     - covered by
   * - DR-1
     - serious
     - With k = 10/41 and ±k·FS/4 dither a -6 dBFS tone at code 55 peaks at 0.71 V diff, beyond
       the ±0.6 V linear range at 1.08 V; clipping cut the ideal SNDR there from 93 to 67 dB.
     - k = 8/41 and dither ±FS/8: ideal peaks 0.28 V (code 0), 0.35 V (code 32), 0.51 V
       (code 55). ``vouch_notch.loop.peak_swing`` reproduces them.
     - ``tests/test_loop.py`` (swing per code, ideal model); the model's OTA transfer ends at the
       measured range, which is its swing limit (``tests/test_model.py``, output clips); model
       bench at every corner
   * - DR-2
     - serious
     - C_β,P ties OUT_Q to X_P, so the two OTAs settle as one coupled pair; at gm = 0.6 mS the
       notch moved by +9.8 kHz at code 55.
     - OTAs sized for the pair (about 1.3 mS at ss_hot); the OTA benches run both paths live at
       code 55.
     - rows ota_settle and ota_pm (``benches/ota_step.sp``, ``benches/ota_ac.sp``)
   * - DR-3
     - serious
     - Divide-by-2 and pol reset apart: in 2 of 4 start states B leads the pol pair and the notch
       moves to about fs/2 - f0.
     - One synchronous 2-bit counter, RSTN synchronised to CLK, held at 0 in reset so A is active
       with pol + in the first slot.
     - row startup_order (``benches/startup.sp``): every counter state, several release times;
       tran starts from reset
   * - DR-4
     - serious
     - The STF is a delay, so the tone rows and the self-test pass with a β bit open or flipped.
     - The model bench will measure the charge each valid code transfers through vn_capbank and
       vn_sc, and the notch row uses it.
     - notch row (model bench: the charge of every valid code through the extracted bank and
       switches); planted fault ``tests/faults/beta_decode_swap.patch`` moves the model's notch
       at tt from 3.91 to 404.2 kHz, and stands in ``signoff/pending`` while the row misses at
       ss_hot
   * - DR-5
     - serious
     - An error at X reaches the input ×13 and the chopper images f0 + 1 kHz into the band.
     - OTA input-referred PSRR ≥ 54 dB from VDDA and VDDD; spur run with the tone on both
       supplies.
     - spur row (model bench: supply coupling of each OTA's step from VDDA and VDDD, 10
       mismatch samples a corner); open, in ``signoff/pending``
   * - DR-6
     - serious
     - The 544-clock whole-circuit run was planned at 20-45 min a corner on one thread.
     - Only the nodes the bench uses are saved; the wall time of each corner is printed by the
       tran bench (``tran_seconds``) and recorded in the README. The phase generator and the
       switch logic were rebuilt lean (970 to 596 MOSFETs).
     - tran bench: the budget is now Newton iterations, about 800 a clock (``newton_per_clock``):
       788 to 842 with the LFSR dither, 11 to 15 minutes a corner on this machine (README)
   * - DR-7
     - minor
     - Noise undercounted (β branch and OTA terms).
     - C_F = 41u ≈ 2.05 pF for 76 dB thermal SNR.
     - model bench: kT/C of every capacitor and the OTA's sampled noise from ``.noise`` (an
       estimate); the sndr row is open, set by the OTA's noise
   * - DR-8
     - minor
     - Finite-gain notch shift is -2.4/A, not -2.1/A.
     - OTA gain target ≥ 78 dB at ss_hot.
     - notch row: the model takes the OTA's transfer at each corner and sample; its shift follows
       the plan's formula (``tests/test_model.py``)
   * - DR-9
     - minor
     - The ports could not build the correction slot (no top switch for C_D, no VCM reset for
       C_β's bottom plate).
     - XD switched to X or VCM; BB to VCM in the correction slot (``doc/design.md``).
     - tran bench
   * - DR-10
     - minor
     - The agreement figure was not stated as an absolute difference.
     - tone_err_db = abs(transistors - model).
     - agreement row: the tran bench runs the model on its own stimulus and corner (0.012 to
       0.035 dB)
   * - DR-11
     - minor
     - Mismatch was planned at tt only.
     - 10 seeds at each corner for sndr and spur.
     - sndr and spur rows, 10 samples at each corner

Second round
------------

.. list-table::
   :header-rows: 1
   :widths: 6 8 30 30 26

   * - id
     - severity
     - failing case
     - fix or reason for none
     - covered by
   * - DR-12
     - serious
     - SNDR judged only at exactly fs/8; tones 120-250 Hz away fall to about 67 dB with the
       ±FS/8 dither. The ideal model also shows that at exactly fs/8 the SNDR depends on the
       tone's phase: worst 70.7 dB over 16 phases and 3 dither seeds without thermal noise.
     - sndr_db is the lowest over tone offsets 0 to 250 Hz and two phases; the dither is ±FS/4
       (DR-24), with which the model without noise gives 75.3 dB at tt.
     - sndr row: the model's lowest SNDR over offsets of 0, 60, 120, 180 and 250 Hz and two
       phases, band fs/8 ± 2 kHz, ±FS/4 dither; open (the OTA's noise)
   * - DR-13
     - serious
     - The self-test reference was chopped by CHOP alone while DOUT is de-chopped by pol, so the
       test tone leaves at fs/4 ± f0 and good parts fail.
     - vn_sc samples the reference with CHOP XOR POL, the path's own sampling polarity.
     - ``make selftest``: the whole circuit with TEST high at code 0, its bits through the RTL's
       correlator (recorded in the README)
   * - DR-14
     - serious
     - The notch row would read ratios from the extracted leaves only; 1 fF of path wiring from
       X to OUT moves the notch by 3.9 kHz at code 55.
     - The per-code charge runs will use the extracted whole path, with the wiring between the
       leaves and the OTA's input-to-output capacitance.
     - the notch row reads the extracted leaves; the path's wiring between them is not drawn yet
       (``notch_path_wiring`` in ``signoff/pending``)
   * - DR-15
     - serious
     - One shared pol bit gives A's sampling and B's de-chop the wrong sign, which moves the
       noise notch to fs/2 - f0.
     - Each path has its own registered POL, the pol of its last active slot. The input chopper
       samples with NOT POL (the next active slot's pol) and DOUT = YS XOR POL is valid for the
       two slots in which the decision is held.
     - ``benches/startup.sp`` (order of A, B and pol after reset); tran tone amplitude; RTL
       interleaver reads DOUTA and DOUTB of every tran run (no bit differs from the Python
       interleave)
   * - DR-16
     - serious
     - The supply tone at f0 + 1 kHz lands out of band away from code 32; supply tones at
       fs/4 ± f0 land in band at codes 0 and 55 and are never applied.
     - The spur run keeps f0 + 1 kHz at code 32 and adds tones at fs/4 - f0 and fs/4 + f0 at
       codes 0 and 55; the worst spur is held to -70 dBFS.
     - spur row: f0 + 1 kHz, fs/4 - f0 + 1 kHz and fs/4 + f0 + 1 kHz at codes 0, 32 and 55

Third round
-----------

The first whole circuit was reviewed against its own runs: the schematic at the four corners,
the block benches and the bench code.

.. list-table::
   :header-rows: 1
   :widths: 6 8 30 30 26

   * - id
     - severity
     - failing case
     - fix or reason for none
     - covered by
   * - DR-17
     - serious
     - The 544-clock run of 970 MOSFETs took 3.1 to 3.5 h a corner and stalled at CLK edges (a
       NaN from a Newton excursion; the kit's PSP has no voltage limiting).
     - Lean phase generator (96 MOSFETs) and switch logic, exact clock corners, chgtol 1e-15;
       560 MOSFETs, 624 with the bootstrapped β switches. No run has stopped since the bootstrap
       circuits' node capacitors; 788 to 842 Newton iterations a clock.
     - tran bench at every corner (``tran_seconds``, ``newton_per_clock``)
   * - DR-18
     - serious
     - The comparator clock rose 0.05 to 0.09 ns before the early phase opened the top plates, so
       part of the kickback stayed in the integrator.
     - CK now rises after the early phase falls: 0.97 ns against 0.47 ns after CLK at tt.
     - ``benches/startup.sp`` prints ``ck_lag_ns`` and counts a CK less than 0.2 ns behind as an
       order error (row startup_order)
   * - DR-19
     - moderate
     - ota_step took its final value at the end of the slot, so a tail longer than the slot was
       invisible.
     - The bench settles against the value reached with the phase held longer.
     - ``benches/ota_step.sp``
   * - DR-20
     - moderate
     - A failed measure in ota_ac kept the previous case's value.
     - Every case prints its own figures, values are cleared before each case, and a failed case
       voids the run.
     - ``benches/ota_ac.sp``
   * - DR-21
     - serious
     - The OTA outputs sat at 1.04 V (tt) through reset and needed about 12 slots after it.
     - In reset the CMFB node holds VBREF, OUT goes to VCM and X to VREFP, so the output common
       mode, C_F and the CMFB sense charge start at their operating values; VBREF comes from a
       replica of one half that tracks the fold current, and the refresh capacitors are three
       times the direct sense capacitor.
     - project row ``cm_recover`` (``benches/cm_recover.sp``)
   * - DR-22
     - serious
     - OTA gain 73.4 dB at ss_hot against the 78 dB of the notch budget, 55 to 59 dB at the edge
       of the swing at the slow corners.
     - Open; the gain over the swing that code 55 needs is printed at every corner and goes into
       the model.
     - ``benches/ota_gain.sp``; the model's block run of the OTA's transfer over ±0.64 V
   * - DR-23
     - serious
     - Transmission gates at VCM = 0.55 V on 1.08 V: 75 kΩ (1u/2u) and 7.5 kΩ (6u/12u) at
       ss_cold; the loop fell into a period-8 pattern (-8.34 dBFS).
     - Top plates and code switches at VREFP on PMOS devices, bottom-plate gates with their PMOS
       well on the quiet side (``doc/failures.md``, "Switches at mid-supply"); the four β
       bottom-plate switches, whose BB follows the other path's output across mid-supply, are
       bootstrapped NMOS devices (vn_boot, "Beta switch in its dead zone at ss_cold"). Open:
       the input chain is still three transmission gates in series.
       This departs from the plan, whose unselected β bits kept their bottom plates at VCM: the
       bit tops now carry static PMOS switches, whose charge never moves in operation.
     - tran bench at ss_cold (-6.32 dBFS over the 416 slots before the stop, scratch); rows
       ota_settle and ota_pm
   * - DR-24
     - moderate
     - With ±FS/8 dither the ideal loop's worst SNDR over tone offsets of 0 to 250 Hz is 68.2 dB.
     - Dither ±FS/4 (72.8 dB worst, ideal, ``sizing/dither_level.py``); the comparator's dither
       pair gives about ±29 mV at tt.
     - ``benches/comp.sp`` (``dither_mv``); sndr row on the model

Fourth round
------------

After the whole circuit ran at every corner and four leaves were drawn, the netlists, the
benches, the open-items list and the layout scripts were read against small decks and against
an independent delta-sigma toolbox (pydsm 0.15.2) for the ideal loop. Cases that are still open
stand in ``signoff/pending`` under the row or key named in the last column.

.. list-table::
   :header-rows: 1
   :widths: 6 8 30 30 26

   * - id
     - severity
     - failing case
     - fix or reason for none
     - covered by
   * - DR-25
     - serious
     - OTA gain at ss_hot: 69.0 dB at 0 V, 56.0 dB at ±0.56 V differential; the fold node leaves
       the PMOS cascode 0.096 V. The ideal loop with ±FS/4 dither peaks at 0.596 V at code 55;
       ota_gain stops at ±0.51 V and fails at ss_cold. 69 dB alone moves the code-55 notch by
       about 7 kHz.
     - Open (OTA redesign). The model reads the OTA's static transfer over ±0.64 V at every
       corner and sample, so the notch and SNDR rows carry the gain along the swing.
     - model bench (``vouch_notch/ota_runs.py`` gain curve, notch and sndr rows); ``ota_gain``
       sweep to ±0.64 V not changed yet
   * - DR-26
     - serious
     - The comparator dither is a steered current over the main pair's gm: 20.5 mV at ff, 41.3 mV
       at ss_cold.
     - Open: a dither set by a ratio, with a row on the comp bench. The model still takes the
       nominal ±FS/4 (29.3 mV).
     - ``benches/comp.sp`` (``dither_mv``); listed as ``comp_dither_ratio``
   * - DR-27
     - moderate
     - The chopper's cross devices have their PMOS wells on the opposite input, forward biased
       at full scale; in TEST the select's well conducts.
     - Open.
     - listed as ``chopper_wells``
   * - DR-28
     - moderate
     - The fold current (about 101 µA) is below the tail (130 µA): the boost output rails on a
       0.4 V step and the output overshoots 3%.
     - Open (OTA redesign).
     - listed with ``ota_settle``
   * - DR-29
     - moderate
     - vn_boot's cascode sees 1.364 V drain-source at the OFF edge at ff_cold.
     - Open.
     - listed as ``boot_cascode_stress``
   * - DR-30
     - moderate
     - The comparator-clock lag is measured from the early phase, not at AEB/CEB.
     - Open.
     - listed as ``startup_ck_lag``
   * - DR-31
     - serious
     - sc_switch_tau passes with ideal capacitors on vn_sc; the extracted bank's wiring gives
       about 7.0 to 8.4 ns against 6.3 ns.
     - Open.
     - listed as ``sc_switch_bank``
   * - DR-32
     - serious
     - ota_pm and cmfb_pm come from a DC-linearised AC run in which a bootstrapped switch is
       nearly off.
     - In part: ota_loop reads both loops on the drawn OTA about a held slot; it found 56.0° at
       ff_cold from the boost and level-shift wiring, mended by redrawing the OTA (65.7° worst).
       The locked rows still read ota_ac.
     - ``signoff/vn_loop.toml`` (ota_loop_pm, cmfb_loop_pm); ``ota_pm`` in ``signoff/pending``;
       listed as ``cmfb_pm_bench``
   * - DR-33
     - serious
     - The OTA benches drive phases from ideal sources with 0.2 ns edges and load the outputs with
       25 fF instead of the comparator; settle_ns is about 4 ns optimistic and step_v is not
       checked.
     - Open: ota_step, ota_ac and cm_recover on vn_path and vn_phasegen.
     - listed as ``ota_benches_path``
   * - DR-34
     - moderate
     - cm_recover and the mismatch bench run with VREFP at VCM.
     - Open.
     - listed as ``ota_benches_path``
   * - DR-35
     - serious
     - The stability of the four gain-boost loops of each OTA is neither shown nor listed.
     - Open: a boost stability row.
     - listed as ``boost_stability``
   * - DR-36
     - moderate
     - startup prints states_seen but does not judge it.
     - Open.
     - listed as ``startup_states``
   * - DR-37
     - moderate
     - tran.py's slot finder, power window and stop handling have no tests.
     - The stop check, the record check and the power window are functions of their own, and
       the mean power fails when it is not positive.
     - ``tests/test_tran.py``: a log with "Timestep too small", a truncated record, PH2 one
       slot late, power known answer (factor 2), window and sign
   * - DR-38
     - serious
     - The bank is 0.124 mm² a path with 0.78 pF of wiring on BB.
     - Open: the compact bank.
     - ``capbank_area`` in ``signoff/pending``
   * - DR-39
     - serious
     - No path cell: X runs about 300 µm and the pin orders cross.
     - Open: the path cell.
     - ``layout`` in ``signoff/pending``
   * - DR-40
     - moderate
     - rows.py has grown into a channel router; its tracks give the comparator 4.2 mV of
       systematic offset.
     - Open.
     - listed as ``comp_routing``
   * - DR-41
     - moderate
     - OTA matching is mirror-only outside the input pair; C_F and C_β have unequal second moments.
     - Open.
     - listed as ``matching_layout``
   * - DR-42
     - moderate
     - capbank_beta tests codes 0, 32 and 55 only.
     - The model bench measures the charge of every valid code at every corner through the
       extracted bank and switches.
     - model bench (``vouch_notch/charges.py``, notch row)
   * - DR-43
     - moderate
     - ``loop.sndr_db`` centres the 4 kHz band on the tone, not at fs/8; lines at the tone
       ± 2.06 kHz move the figure by about 2 dB for a 60-120 Hz shift of the band.
     - ``model.sndr_db`` reads the band fs/8 ± 2 kHz and the tone offset moves inside it; the
       sndr row uses it.
     - ``tests/test_model.py`` (a line outside fs/8 ± 2 kHz but inside the tone's own band);
       sndr row
   * - DR-44
     - minor
     - The ideal second-order loop gives 77.7 dB at exactly fs/8 before any thermal noise, so the
       78 dB stretch is out of its reach; a fourth-order band-pass NTF would give about 124 dB.
     - No change to the loop; stated in the datasheet, with a second modulator (MASH) as the
       way past it.
     - stretch row ``sndr_stretch`` printed
