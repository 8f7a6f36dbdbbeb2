Rail rejection at 1 MHz, attempt 3
==================================

Law: the per-unit capped law, growth at most 12 LSB a unit on, lead at most 128 LSB, R = 28.

Run: psrr at 1 MHz, ``signoff run signoff/pavdo.toml`` of that revision, comparator, latch and
dither cell extracted, four corners. The loop model gave 5.4 to 7.3 dB.

Result: 7.1 to 8.6 dB against 15 dB, the best figure of the four laws tried, with the loop in
fine mode for the whole window at every corner.

Analysis: design notes, Rail rejection. About 30 ns from sample to switch limit even an ideal
tracker to 11 to 13 dB at 1 MHz.
