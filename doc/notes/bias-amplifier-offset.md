# Bias amplifier systematic offset

After the amplifier tail was doubled, ib_tail at -40 °C and 1.14 V rose from 95.8 to 96.3 µA with nothing else changed. The PMOS load of the amplifier (W 1 µm, L 1 µm) ran at a current density unlike the mirror's, so its diode side sat 17 to 39 mV below vbp from -40 to 125 °C with the first tail, and further once the tail was doubled. The two input devices then saw different drain voltages, which acts as an input offset of the reference loop.

We sized the load as a quarter reference unit (W 1.7 µm, L 0.5 µm) at about a quarter of Iref per side. Its diode now sits within 11 mV of vbp at every temperature, and ib_tail at -40 °C and 1.14 V is back at 95.8 µA. The reference resistor was trimmed afterwards for the 1 mV drop of the string switch, which brings ib_tail to 99.97 µA at typical.
