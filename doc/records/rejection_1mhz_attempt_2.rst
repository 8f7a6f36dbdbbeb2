Rail rejection at 1 MHz, attempt 2
==================================

Law: fine-step growth from two units on up to 64 LSB, a lead of three steps, R = 12.

Run: psrr at 1 MHz, ``signoff run signoff/pavdo.toml`` of that revision, schematic, four corners.

Result: 3.5 dB at ss_hot to 8.5 dB, 6.4 dB at tt, against 15 dB. The loop left fine mode at the
slow corners and deviated by 91 mV at ff_cold.

Analysis: design notes, Rail rejection. About 30 ns from sample to switch limit even an ideal
tracker to 11 to 13 dB at 1 MHz.
