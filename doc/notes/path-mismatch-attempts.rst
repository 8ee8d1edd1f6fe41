Path mismatch attempts
======================

1. Rows
-------

The path offset of one path against the mean of eight, referred to the tap
input, has a budget of 1.0 mV sigma, and the path gain one of 0.7 %. The
mismatch bench measures both over ten fixed seeds at tt, ss_cold and ff_hot
on the schematic with the extracted bank. Each attempt below was run on the
whole bench and is kept with its figures.

2. Attempts
-----------

The table gives the sigma of each attempt. Attempt 0 is the circuit before
any of them. The ss_cold figures of attempts 0 to 2 came from a bench that
fitted stage 1 to an unsettled first frame at that corner, so only their tt
and ff_hot figures stand.

======== ======================================== ===================== ====================
Attempt  Change                                   Offset tt/ss/ff (mV)  Gain tt/ss/ff (%)
======== ======================================== ===================== ====================
0        stage 3 reset to vb3, stage-2 family     6.02 / - / 6.19       1.53 / - / 1.35
         at 4/0.5 and 8/0.15
1        stage-3 pair inside the auto-zero        3.43 / - / 3.47       0.68 / - / 0.71
         (note "Stage-3 pair inside the
         auto-zero")
2        stage-2 family and stage 1 enlarged      3.07 / - / 3.59       1.17 / - / 1.12
         (note "Cap offset and gain of the
         stage-2 inverters"), without attempt 1
1 and 2  both, stage 1 at 4.5 times the inverter  1.41 / 1.18 / 1.48    0.54 / 1.15 / 0.45
3        stage-3 reset sources 160/4 instead of   1.27 / 1.08 / 1.30    0.52 / 1.15 / 0.47
         80/2, with their diode (design review
         R22)
======== ======================================== ===================== ====================

Attempts 1 and 2 were made side by side on the same starting circuit, so
each row shows one change alone, and the row below them shows both. Its
figures come from the mismatch bench at three corners with stage 1 sampled
after its settling frame (run ``signoff sim signoff/tiller_tap.toml mismatch
--samples 10`` on commit 2bd1f47). Attempt 3 adds to both, and its figures
come from the whole ``.ci/run`` of commit 2b57680 (the same bench, ten seeds
a corner). The larger sources left start-up (692, 668 and 616 ns), the slot
error, noise and phase margin as they were.

3. What is left
---------------

Attempt 3 halved the stage-3 sources' share by their area, and the path
offset fell by a tenth. Over the same seeds, path 0's stage-1 offset alone
has a sigma of 1.25, 1.07 and 1.24 mV at tt, ss_cold and ff_hot (scaled as
the path figures are), against the 0.8 mV budgeted for it, so stage 1 now
sets the path offset. Stage 1 is an lvt NMOS of 54/0.75 on each side, and its offset falls
only with its gate area. Twice the area at the same current doubles the
gate capacitance on the hold node, where the sampling network's time
constant is already 124 ps at ff_hot and 171 to 186 ps at two hot crossings
against 150 ps. Twice the current at the same current density costs about
25 mW more (stage 1 draws 864 uA a side in each path at tt), and the tap
draws 47.4 mW at tt against 50 mW. An offset store
in stage 1 would be a new sampling event in every path and has not been
designed. The path offset is therefore out of reach within this
architecture and its power, and the row stays on ``signoff/pending`` with
its best figure, 1.30 mV at ff_hot.

The path gain at ss_cold is set by stages 1 and 2 in weak inversion, where
each stage's gain follows its current and so its VT mismatch. None of the
three attempts moved it (1.15 % against 0.7 %), and more gate area meets
the same hold-node and power limits. It stays on ``signoff/pending`` too.

4. After the stage-1 change
---------------------------

Stage 1 was rebuilt later for its current and its linearity, not as a
fourth attempt on these rows: an lvt pair of 48/1.33 on lvt diode loads of
72/2 from a regulated rail, at 148 to 178 uA a side over the corners. The
spurs bench of that circuit (ten seeds a corner, commit bfc52f9, schematic
with the extracted bank) gives a path offset of 1.24, 1.28 and 1.26 mV and
a path gain spread of 0.57, 1.30 and 0.52 % at tt, ss_cold and ff_hot
(note "Stage-1 offset of the lvt input pair"). Both rows stay on
``signoff/pending``.
