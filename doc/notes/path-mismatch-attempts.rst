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
======== ======================================== ===================== ====================

Attempts 1 and 2 were made side by side on the same starting circuit, so
each row shows one change alone, and the last row shows them together. Its
figures come from the mismatch bench at three corners with stage 1 sampled
after its lead-in frame (run ``signoff sim signoff/tiller_tap.toml mismatch
--samples 10`` on commit 2bd1f47).

3. What is left
---------------

By the per-stage figures of the same bench, stage 1 carries about 1.0 mV of
the offset at tt and ff_hot against its 0.8 mV share, and the stage-3 reset
sources about 0.7 mV at the input against 0.4 mV (design review R22). The
path gain at ss_cold is set by stages 1 and 2 in weak inversion. Larger
reset sources (160/4) would roughly halve the stage-3 part for four times
their gate area on vbr, and stage 1 cannot grow in area without more
current, since the tap draws 47.4 mW at tt against 50 mW (hold bench). An
offset store in stage 1 has not been designed. The rows stay on
``signoff/pending`` with these figures, two attempts recorded.
