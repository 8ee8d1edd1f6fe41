Hold windows that read different samples
========================================

1. Failure
----------

The hold bench was shortened from 390 ns to 265 ns by fitting the f0 tone
over four frames instead of eight. Run at tt on the first whole circuit, it
then gave a code-8 less code-1 step of +0.057 dB, where the eight-frame fit
had given +0.003 dB. The f0 gain fitted over 40 ns windows of the same
record swung between +0.19 and +0.49 dB with a period of about 320 ns.

2. Cause
--------

Path differences put an image of the tone at fs/2 - f0 (98.4375 MHz), only
3.125 MHz from f0. No window of a few frames separates the two, so each
window's fitted gain depends on where it falls in the 320 ns beat. The
code-1 and code-8 windows opened 150 ns apart and caught different phases of
the beat.

3. Fix
------

The code-1 window now closes exactly seven frames before the code-8 window,
so both read the same input samples through the same paths and caps. Images
of path and cap differences are then common to both windows, and only the
hold time differs. The same tt record then gave +0.012 dB. The image itself
is a spur of the schematic without mismatch and is left to the spurs bench.
