# Sample-and-hold slips that no row catches

## What failed

The circuit fault for a block bench was first planted in the sample-and-hold, as a slip in its sampling pulse: the inverter took the delayed copy of ref instead of ref, so the pulse opened on the rising edge of ref while the pump pulses were on. In hand runs of the pump bench the spur stayed at -70.7 dBc at typical against -70.4 without the slip, far inside the row's -42 dBc. A second slip, the hold capacitor drawn at a tenth of its side (5 fF), raised the spur only to -56.1 dBc at typical and -52.6 dBc at slow.

## Cause

At balance the up and down pulses overlap and little net charge reaches the filter in a cycle, so the ripple that an open hold passes is small. The spur row's limit is loose against that ripple, and no locked row judges when the sampling pulse opens or closes.

## Fix

The pump bench stops with a reason when the sampling pulse opens before the pump is off or closes after the next ref edge (sampling_failures, with tests). signoff counts a stopped bench as an error of its row rather than a caught fault, and a release run of commit 90b7f46 failed its faults check on exactly that, so the planted circuit fault is now the output buffer's second tail at a tenth (tests/faults/obuf_second_tail.patch), which output_swing catches at every corner. A row on the sampling pulse's timing is asked of the lead.

The pump bench no longer stops on the sampling pulse. The timing bench now judges the pulse through the rows sample_after_pump and sample_before_edge, and the first slip is planted again as sample_rising_edge, which sample_after_pump catches at every corner (see the note Timing bench for the sampling instant).
