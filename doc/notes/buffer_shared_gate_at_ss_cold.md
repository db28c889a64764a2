# Shared-gate input inverter collapsed at ss_cold

At ss, 1.62 V and -40 C the first input buffer, one inverter with its
gates joined and self-biased at about vdd/2, drew 80 uA and gave 58 mV at
the tail gate for 400 mV per phase (12 mV for 200 mV).

Cause. At 0.81 V both devices sat near threshold, and the gain fell to
about a third of its typical value.

Fix. Split gates, each through its own MIM capacitor. The nfet alone
closes the self-bias loop through the feedback resistor, and the pfet
gate is biased from a 1:10 mirror set by a poly resistor.
