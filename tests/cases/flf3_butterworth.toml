# Third-order Butterworth FLF-OS low-pass at 100 kHz of "Reconfigurable third-order FLF-OS
# filters", section 2: D(s) from its coefficients (2), in s in rad/s, with a constant
# numerator for the low-pass. Section 4 gives C = 1 nF, gm1 = 1.26 mS, gm2 = 628 uS and
# gm3 = 314 uS for it.
name = "flf3_butterworth"
kit = "ihp-sg13g2"

[prototype]
denominator = [1.0, 1.2600e6, 7.9128e11, 2.4846e17]
numerator = [2.4846e17]
feedback = [1.0, 1.0, 1.0]
normalised_at_hz = 100e3
