Rail rejection at 1 MHz, attempt 4
==================================

Law: the repair of the per-unit capped law after the second review of the law (design review,
R7 to R9): the step halves at any reversal above its cap, grows with no unit on, and waits for
longer runs before it grows.

Run: psrr at 1 MHz, ``signoff run signoff/pavdo.toml`` of that revision, comparator, latch and
dither cell extracted, four corners.

Result: 3.9 to 6.8 dB with the 300 fF clock estimate, and 3.3 to 6.9 dB with the routed clock
load, against 15 dB. The longer growth run follows the rail less well (design notes, Rail
rejection lost to the longer growth run).

Analysis: design notes, Rail rejection. About 30 ns from sample to switch limit even an ideal
tracker to 11 to 13 dB at 1 MHz.
