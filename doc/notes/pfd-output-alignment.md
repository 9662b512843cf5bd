# PFD output alignment and reset delay

## What failed

The first PFD drove up from the flip-flop's Q_N and upb from its Q, each through an inv_2. The up and upb crossings were about 30 ps apart at both edges, against the 20 ps that the current-steering pump allows. Without a delay cell in the reset path the lock overlap was also short, at 0.40 ns.

## Cause

Inside sg13g2_dfrbp_1, Q is one inverter after Q_N, so the Q branch always arrives one gate delay late.

## Fix

- The Q_N branch passes an always-on transmission gate (NMOS 0.42 um, PMOS 0.84 um) before its inverter, which costs about the same delay as the flop's extra stage. The PMOS is twice the NMOS so that rising and falling edges through the gate match.
- A buf_1 after the and2 brings the overlap to 0.47 ns at typical and 0.67 ns at slow, and the skew is then 13 ps at typical and 18 ps at slow.

We tried inv_4 drivers for the heavier pump load. They made the skew worse (24 to 36 ps), because the larger input slows the transmission gate branch more than the Q branch, so we kept inv_2. A wider transmission gate did not help either, since its own diffusion adds as much as it saves.

## Pump load

We sized the drivers for about 10 fF of switch gate. The pump now puts about 33 fF on up and upb (24 um PMOS switches) and about 13 fF on dn and dnb (8 um NMOS switches). With those loads the worst crossing skew is 17 ps, and the up pair switches 27 ps after the dn pair at both edges, so the two pulses keep equal widths (0.3 ps apart) but are shifted. Whether that shift matters is a question for the pump's own charge balance, which sees these drivers directly.
