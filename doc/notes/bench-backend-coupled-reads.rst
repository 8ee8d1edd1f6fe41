Back-end testbench with coupled stage-3 inputs
=============================================

1. Failure
----------

Once each read node reached stage 3 through a series cap, the back-end
testbench at tt gave a slot error of 5.6 % against 1 %. Every slot was low
by about the same amount, so it was no slot mismatch. After each of three
fixes it gave 4.3 %, 1.29 % and 0.22 %.

2. Cause
--------

The testbench had held the read nodes at a constant 10 mV from vm. A
coupled input passes no constant level, so the read steps were made to
follow the windows: vm while ww_x is high and +-10 mV while wr_x is high,
through 800 ohm and 250 fF. Three faults of the testbench remained.

- The read step started 0.2 ns after ph[x+7] rose, before ww_x had fallen,
  so the reset switch was still on and took part of the step. The gate
  difference was 16.9 mV in the clocked paths against 18.4 mV in the
  static one.
- In the starting state the gate sides of the reading paths had no
  difference, so the summing nodes started with none. The driver's 3 pF
  couplings then charged through 35 kohm, and their current still loaded
  the summing nodes in frames 2 to 4.
- The read step fell 50 ps after ph[x+2] rose, while e3_x was still on.
  The coupled gate followed it down, so the outgoing path lost part of the
  end of its slot. A larger coupling cap made this worse (1.83 % at
  1.2 pF), and neither faster nor skewed e3 drivers changed it.

3. Fix
------

The read step now starts 0.5 ns after ph[x+7] rises, once wr_x is up, and
falls 0.3 ns after ph[x+2] rises, once e3_x is off, as a bank read does.
The gate sides of paths 6, 7 and 0, which read at the start, start 18 mV
apart about vb3. The static reference is reset for 10 ns and then read, so
that it stores vb3 as the clocked paths do.
