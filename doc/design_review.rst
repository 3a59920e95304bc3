Design review
=============

The plan of the sense path was reviewed before design by reading and hand calculation, and a second
reading of the plan against the specification added three cases. The table keeps every finding that
held, with its fix and the bench or run in this project that covers it. In this PDK's continuous
models the ``sf`` corner is fast NMOS with slow PMOS and ``fs`` the reverse, so ``sf_cold`` is the
worst corner for anything set by a PMOS threshold and ``fs_hot`` for the preamplifier's gain.

.. list-table::
   :header-rows: 1
   :widths: 4 32 8 32 24

   * - #
     - Failing case
     - Severity
     - Fix, or reason for none
     - Test or run
   * - 1
     - Auto-zero at ``ss_cold`` and ``sf_cold`` (1.62 V, -40 C) with standard or plain lvt loads
       needs 1.7 to 2.2 V of headroom, so the tail starves the branch and the gain falls to 2 to 4.
     - serious
     - lvt input pair and lvt diode loads with a cross-coupled helper at 0.63 of the diode's
       width, and a triode tail switch under 20 mV.
     - ``stability`` prints ``v_az_v``, ``branch_current_ua``, ``tail_vds_mv`` and the loop gain at
       every corner. The cold-corner operating point is recorded in ``doc/notes/cold-corner-operating-point.md``.
   * - 2
     - At ``ss_cold`` the StrongARM inputs sit near a standard device's threshold, the latch does
       not decide before the bitlines restore, and DOUT keeps its old value.
     - serious
     - lvt StrongARM input pair, driven by the preamplifier's own outputs.
     - ``delay`` prints ``latch_input_common_v`` and ``delay_ns`` at every corner, and the
       cold-corner note records both.
   * - 3
     - A write swings SBL rail to rail, which Cs couples to the gates, forward-biasing the
       auto-zero switch junctions, so the first read after a write starts off.
     - serious
     - PMOS isolation switch and plate keeper between each sense bitline and its Cs, off from a
       write until 0.5 T into the next operation.
     - ``read`` writes the opposite value just before a read. ``function`` prints the gate node's
       ``gate_min_v`` and ``gate_max_v`` over writes at every corner.
   * - 4
     - A minimum auto-zero switch is off at the cold corners, so the loop settles far slower than
       the 3.75 ns window. A bench that starts at the operating point hides this.
     - serious
     - lvt transmission gate (NMOS 1 um) with half-size dummies.
     - ``offset`` starts every search step from a write's control state, with the gates about
       1 V above their operating point (1.78 V against 0.78 V at tt).
   * - 5
     - A fixed wordline pulse gives 35 to 95 mV across the corners, so the read row would not test
       60 mV.
     - serious
     - The ``read``, ``delay``, ``kickback`` and ``energy`` benches search each polarity's
       wordline width until the cell-side swing at SAE is within 1 mV of the target.
     - Those benches print ``swing_mv`` for every read and print no figure when the search
       fails.
   * - 6
     - The attenuation budget left out the Miller capacitance of the input pair.
     - moderate
     - Cs of 80 fF per side, and alpha taken from simulation, Miller included.
     - ``noise`` prints ``alpha`` at every corner.
   * - 7
     - Breaking the loop at one gate leaves the other side closed, so the measured loop gain is
       about 1.
     - moderate
     - The preamplifier brings out the far ends of its auto-zero switches (FBP, FBN), and the
       bench breaks both with equal and opposite injections.
     - ``stability``, whose measurement is tested against a two-pole loop in
       ``tests/test_measures.py``.
   * - 8
     - A gate between the flops and a falling-edge output leaves no setup slack at the slow
       corner.
     - moderate
     - Each falling-edge output is a gate of a rising-edge flop and its negative-edge copy, and the
       synthesis script stops if anything sits between the two.
     - ``function`` at ``ss_cold``, and ``flow``, which times the half-cycle paths at both corners.
   * - 9
     - The wordline falling edge lands in the kickback window.
     - moderate
     - WL_EN falls at 2.5 T and SAE rises at 3.0 T.
     - ``kickback``, and ``kickback_latch``, which repeats the read with SAE held low
       (doc/notes/kickback-split.md).
   * - 10
     - Releasing the precharge after auto-zero adds charge and sampled bitline noise that the
       auto-zero never sees.
     - moderate
     - PRE_N rises at 1.0 T while AZ is still closed.
     - ``offset`` and ``noise`` include the precharge devices and the PRE_N edge.
   * - 11
     - The CI budget of 40 minutes exceeds the 30-minute aim.
     - moderate
     - The three offset rows share one set of runs, and the planted circuit fault aims at the
       ``noise`` row.
     - ``.ci/run`` prints the time of every step.
   * - 12
     - The assembled sense amplifier is never drawn, so no extraction holds the wiring from the
       preamplifier to Cs and to the latch, nor the coupling between neighbouring cells. A 0.1 fF
       imbalance from SAE moves one gate by about 4 mV.
     - serious
     - The sense amplifier will be a drawn cell of its own, containing the preamplifier, both
       capacitors, the StrongARM latch and the set-reset latch, with the capacitors as black boxes
       in LVS.
     - ``signoff/sense_amp.toml`` runs DRC, LVS and pex on the drawn cell, and
       ``signoff/bamvel.toml`` simulates every whole-path bench on its extraction; the gate-node
       couplings are in ``doc/layout.md``.
   * - 13
     - The offset search ran many reads in a row, so each auto-zero continued from the last and a
       poor first read after a write was hidden.
     - serious
     - Every step of the search first holds the sense amplifier in a write's control state
       (ISOLATE and AZ high, and PA_EN high since the sequencer keeps the preamplifier on
       through writes) and then runs one whole read.
     - ``offset``.
   * - 14
     - DIN was used unlatched during a write, so a DIN change after the sampling edge could pull
       both bitlines low.
     - moderate
     - The sequencer captures DIN in WDATA at the edge that samples WRITE, and the write driver
       takes WDATA.
     - ``function`` and ``pattern`` change DIN to the opposite value 0.5 T after every write's
       sampling edge.
   * - 15
     - The noise bench drove each bitline through 20 kOhm, which put the bitline's own kT/C into
       the integrated band, although in a read the bitline floats and its precharge noise is
       frozen before AZ opens.
     - moderate
     - The bitlines hang on 1 GOhm, and the bench prints the drive's own share as
       ``drive_share_mv`` (doc/notes/noise-gain-when-hot.md).
     - ``noise``, and ``tests/faults/short_capacitor.patch`` must fail its row.
   * - 16
     - Offset and noise sat 0.86 mV and 0.01 mV under their limits on the schematic, with no room
       for what extraction adds at the gate nodes.
     - serious
     - Breakdown by device group and StrongARM, then a resize to at most 4.0 mV offset and 1.0 mV
       noise on the schematic with energy under 1 pJ; every attempt is in
       ``doc/notes/offset-margin.md``.
     - ``offset_shares``, ``latch_offset`` and ``signoff/schematic/bamvel.toml``; the extracted
       figures are in the README.
   * - 17
     - V_az at ``sf_cold`` is 0.644 V, under the plan's 0.65 V line.
     - moderate
     - No change of V_az. At AZ open the switch measures 0.73 kOhm and the gate difference left
       is under 1 uV (doc/notes/gate-common-mode.md).
     - ``az_settling`` prints the switch resistance and the common mode and difference left at
       AZ open.
   * - 18
     - The preamplifier biases itself through its auto-zero loop, so it might hold a state with
       no current.
     - moderate
     - None needed: the tail is a switch, not a mirror, and the loads are diodes to VDD, so with
       AZ closed any gate level below V_az lets the loads raise the outputs and the gates, and any
       level above it lets the pair pull them down. V_az is the only rest point.
     - ``startup`` on the extraction starts the gates at 0 V and at VDD: both settle within 2 mV
       in 21.9 and 19.8 ns at ``ss_cold`` and in 11.4 and 11.7 ns at ``ff_hot``, and end within
       0.02 mV of each other.
   * - 19
     - Each bitline of the offset bench carried its 12.9 fF plus the 10 fF injection capacitor,
       about 23 fF where the column has 12.9 fF.
     - moderate
     - The injection and line capacitors sum to the column's measured load.
     - ``tests/test_bitline_load.py`` holds every block bench's line load to
       ``scripts/bitline_load.py``.
   * - 20
     - The read benches reach 60 mV with wordline pulses of 56 to 129 ps, near the 50 ps source
       edges, so the wordline may not reach VDD.
     - minor
     - Said where the read figures are given (doc/notes/swing-search.md). ``function`` reads with
       the sequencer's full WL_EN window at every corner.
     - ``read`` prints its widths; ``function``.
   * - 21
     - With PA_EN low through a write, the gates' common mode was still about 60 mV high when AZ
       opened at the cold corners, the StrongARM's inputs sat near its threshold, and 17 of 50
       offset samples at ``ss_cold`` never decided on the extraction.
     - serious
     - The sequencer keeps PA_EN high through writes, so the loop holds the gates at V_az
       (doc/notes/gate-common-mode.md).
     - ``az_settling`` starts from the write state with PA_EN high, and ``offset`` from the
       worst legal state (row 31).
   * - 22
     - LVS sees each VPP capacitor as a black box and passes with a comb cut off from its pin.
     - serious
     - The ``capacitor`` bench reads both plate-to-plate capacitances from the extraction and the
       row ``storage_capacitance`` holds the smaller.
     - ``signoff/sense_amp.toml``; ``tests/test_storage_capacitance.py``.
   * - 23
     - The planted storage-capacitor fault in met1 and met2 only no longer moved the noise row
       once the bitlines float and the capacitor is 151 fF.
     - moderate
     - The fault is now a slipped digit in the capacitor's facing length, 3.5 um for 12.5 um
       (doc/notes/storage-fault.md).
     - The ``[[fault]]`` of ``signoff/bamvel.toml``.
   * - 24
     - The locked corners leave out slow and cold with low passives and fast and hot at 1.62 V or
       with high passives.
     - moderate
     - ``signoff/targets/crossings.toml`` runs the shortest bench of each block there
       (doc/notes/crossings.md).
     - ``make crossings``, outside CI.
   * - 25
     - The tests compared capacitances in farads with ``pytest.approx`` and its default absolute
       tolerance of 1e-12, so any value passed, and the mux bench kept 27.9 fF where the sense
       input now measures 41.4 fF.
     - moderate
     - The comparisons take ``abs=0``, and the mux bench carries 41.4 fF.
     - ``tests/test_bitline_load.py`` and ``tests/test_gmid.py``.
   * - 26
     - WL_EN, the wordline flop AND NOT its own half-cycle copy, can pulse when RST_N clears the
       copy before the flop between 2.5 T and 3.0 T.
     - moderate
     - WL_EN is the wordline flop AND the half-cycle copy of a lead flop one cycle ahead, so
       that every input of the gate moves towards its idle level as reset clears it
       (doc/notes/wl-en-reset-pulse.md).
     - ``logic`` runs the bench with each flop bank's reset 30 ps late, and
       ``tests/faults/late_wordline_copy.patch`` must fail it.
   * - 27
     - At 400 MHz the request decode into ``write_data`` and a flop that yosys shares between
       ``busy`` and ``amplifier_rise`` miss setup at the slow corner of the stock flow.
     - serious
     - A one-hot phase register and a lock flop replace the busy flag and the two-bit counter,
       so every request decode starts from one flop and the ports, and each flop ahead of a
       half-cycle copy is kept apart from the state (doc/notes/flow-setup-slack.md).
     - ``flow``: setup slack 0.011 ns at ss_n40C_1v60.
   * - 28
     - At the cold corners an input within about 40 uV of the flip leaves DOUT between the rails
       at 13.4 ns, so a model search that demanded a rail failed there.
     - minor
     - The model's searches count DOUT against half the supply, as ``offset`` does
       (doc/notes/model-cold-decisions.md).
     - ``model`` at ss_cold and sf_cold in ``make error-rate``.
   * - 29
     - Preamplifier shares taken from the outputs at SAE, as ``offset_shares`` takes them, put the
       model 25 to 32 % high at the cold corners, because the latch does not decide on the
       outputs at SAE alone.
     - moderate
     - Every preamplifier and switch device's share comes from the decision's own binary search
       (doc/notes/model-preamplifier-shares.md).
     - ``model``, and the goal ``model_agreement_pct``.

   * - 30
     - The preamplifier was off in idle and during reset, with AZ closed after a write, so its
       loads pulled both gates up and the next read's 1.5 T auto-zero window could not bring them
       back at the cold corners. The review's runs of the landed ``offset`` bench from such states
       gave a mean offset of +33.6 mV at ``ss_cold`` after a write and a long idle, with 22 of 50
       samples never deciding, and the first read after reset starts from the same state.
     - serious
     - PA_EN is high at every time, reset included, and AZ is closed in idle and reset, so the
       loop runs through any idle gap and a read may follow reset at once. Only power-up needs
       RST_N held for 10 cycles (doc/notes/idle-and-reset.md).
     - ``offset`` from the worst of nine start states; ``read`` with reads after one idle cycle,
       after a long idle and right after reset; ``function`` with idle gaps of both lengths and a
       read after reset.
   * - 31
     - Every block bench started a read from a write with PA_EN high, which only back-to-back
       traffic gives, so the offset and read rows never saw row 30.
     - serious
     - ``offset`` takes its start state as parameters, nine states were run at ``ss_cold`` and
       ``sf_cold``, and the bench keeps the worst by the mean's size plus three sigma. ``read``
       reads each value after a reset, a read and a write, back to back, after one idle cycle and
       after a long idle.
     - The start-state table of doc/notes/idle-and-reset.md;
       ``tests/test_benches.py`` checks that ``read`` holds every start state.
   * - 32
     - With the loop kept running, a read right after a read still started 20 mV off at
       ``ss_cold``: the decision leaves the preamplifier's outputs about 0.2 V apart, held by the
       latch and the helpers, and closing AZ at 4.0 T leaves the loop 1.5 T, under one time
       constant, to remove it. Shorting the outputs first and closing AZ later gave a 1 T window
       that grew every offset by about 27 %.
     - serious
     - AZ stays open through a run of back-to-back reads, and an equalizer, guarded by the inverse
       of AZ, shorts the preamplifier's outputs from the end of each decision to 2.0 T of the next
       read. The stored levels float through a run, so the datasheet asks for an idle cycle or a
       write at least every 10 us.
     - ``offset`` after a read and after a write at ``ss_cold`` and ``sf_cold``; ``read`` holds
       back-to-back reads of the same value.
   * - 33
     - No row ran the start-up bench, so CI never showed the self-biased preamplifier starting.
     - moderate
     - The locked row ``startup`` holds V_az from gates started at 0 V and at VDD within 2 mV.
     - ``startup`` at every corner.
   * - 34
     - The stability bench carried the drawn sense amplifier's wiring as capacitors copied by
       hand from one extraction, so a layout change would leave them stale.
     - moderate
     - A command bench reads every capacitor of the extracted cell from ``$SIGNOFF_NETLIST`` at
       each run and places it in the broken loop (doc/notes/stability-extracted-wiring.md).
     - ``stability``; ``tests/test_stability_bench.py``.
   * - 35
     - Netlist reading was written three times, in the model's device reader, the storage
       capacitance reader and the density script, so a format fix could land in one only.
     - minor
     - One reader, ``model/spice_netlist.py``, serves all three.
     - ``tests/test_spice_netlist.py`` and the three scripts' own tests.
   * - 36
     - The block benches drove each control through a sky130_fd_sc_hd__inv_1, which took about
       1 ns to raise AZ at ``ss_cold``, a third of a 1 T window, where the sequencer drives it
       through a buf_4.
     - minor
     - ``offset`` drives every control through a buf_4, as the sequencer's outputs are.
     - ``offset``.
   * - 37
     - The drawn column carries 10.27 fF of cells and wire a line at tt, where the schematic's estimated wiring gave 12.85 fF, and the lighter line raised the offset sigma at ``fs_hot`` from 4.74 to 5.44 mV over the 5 mV limit.
     - serious
     - The preamplifier's pair, loads, helpers and tail are 1.5 times as wide, which keeps V_az and raises the gain at SAE. Twice as wide met the offset with more margin but drew 1.13 pJ a read (doc/notes/offset-margin.md).
     - ``offset`` and ``energy``; ``signoff sim signoff/bamvel.toml offset --corner fs_hot,tt`` before and after.
   * - 38
     - With WE low, a DIN edge kicked the write driver's floating stack node, and 0.33 fF of wiring carried the kick into the sense bitlines, which moved a 60 mV read split by 1.57 mV at tt.
     - serious
     - A WE inverter and a clamp NMOS on each stack node hold the node at VSS while WE is low (doc/notes/write-driver-stack-coupling.md).
     - ``write`` of ``signoff/wdriver.toml``, which counts a driver's shift of the split over 1 mV.
   * - 39
     - Signoff rewrites a schematic node name into the extracted one only for a drawn cell at the deck's top level, so the whole-path benches' initial conditions on ``xdut.xcolumn.xcell0.q`` stopped ngspice once the column was drawn.
     - moderate
     - The bench writer names the storage nodes as the flat extraction does (doc/notes/extracted-cell-names.md).
     - every whole-path bench of ``signoff/bamvel.toml``.
   * - 40
     - The bitcell can't be its own mirror image, because Q and QB both cross the axis.
     - minor
     - Every layer but li1 is symmetric, and the storage nodes cross in li1 between the PMOS strips. A wordline couples 0.085 fF to Q and 0.129 fF to QB (doc/notes/bitcell-cross-coupling.md).
     - ``tests/test_column_layout.py``; ``column`` of ``signoff/column.toml``.
   * - 41
     - The precharge's p+ implant met the bitcells' along 0.235 um only, a neck under psdm.2.
     - minor
     - The precharge implant spans the bitcells' PMOS implant (doc/notes/precharge-implant-neck.md).
     - DRC of ``signoff/column.toml``.
   * - 42
     - A write-driver track centred between two guard rings fell off the 5 nm grid.
     - minor
     - The layout script snaps every midpoint track to the grid (doc/notes/write-driver-offgrid-track.md).
     - DRC of ``signoff/wdriver.toml``.
   * - 43
     - A wordline of the drawn column carries 1.92 fF a cell, against the 0.5 fF that the schematic estimated, because the wordlines of two mirrored cells couple 0.60 fF across their shared contact row.
     - moderate
     - No change to the column. The whole-path benches drive the extracted wordlines from kit buffers, and the macro's row driver budget of about 60 fF must take 16 columns of 1.92 fF.
     - ``column``, ``write`` and the whole-path benches on the extraction.
   * - 44
     - ``.ci/run`` on a clean clone took 2421 s on e8285d4 and 2895 s on c315c4f, over the 30 minutes that CI aims at, with the eight cores busy throughout.
     - moderate
     - The crossings run from ``make crossings`` outside CI. The wordline search starts from a held wordline and the pair benches measure its last run, the offset search probes 8 mV before it bisects, and the model searches only the devices whose decision differs from the nominal's at the ends of its bracket (doc/notes/ci-time.md).
     - ``.ci/run`` on a clean clone; ``tests/test_benches.py``, ``tests/test_measures.py`` and ``tests/test_model_bench.py``.
   * - 45
     - After a full-swing read, AZ closed on a low Cs plate and split outputs, so the offset sigma at ``fs_hot`` reached 11.5 mV.
     - serious
     - Keepers restore the plates, AZ closes at 5.0 T, plates are clamped (doc/notes/full-swing-recovery.md).
     - ``offset``, ``kickback``.
   * - 46
     - The datasheet put fs_hot at 1.98 V and gave ISOLATE and AZ timing from before the full-swing repair.
     - minor
     - Corner sentence, timing rows and idle paragraph corrected.
     - Read against ``signoff/bamvel.limits.toml`` and ``rtl/sequencer.sv``.
