# Setup slack of the logic at the slow corner

## What we saw

The logic is timed at 300 MHz on both clocks, with a 5% derate and 0.1 ns of setup uncertainty, against the kit's slow Liberty (1.08 V, 125 °C, below the specification's 1.14 V). The slowest paths run from the fb count's handshake (done, from the window timer in sarfwd_count) through the count error and the loss-of-lock decision to the sequencer's next state, which sets band, timer, clean and flagged. That is about 14 cells at about 0.2 ns each, among them the buffers that Liberty's fanout limit of 8 puts on the next-state nets. In the first runs about 25 endpoints lay within 0.1 ns of the worst.

With the stock synthesis the routed slack at the slow corner moved between -0.17 and +0.05 ns with the floorplan and repair settings, so no setting gave a margin:

| Synthesis | Core (µm) | Density | Other | Setup, slow (ns) | Hold, fast (ns) |
|---|---|---|---|---|---|
| stock | 170 | 0.60 | | -0.021 | 0.099 |
| stock | 160 | 0.60 | | 0.034 | 0.102 |
| stock | 160 | 0.75 | | -0.172 | 0.099 |
| stock | 140 | 0.75 | | -0.081 | 0.111 |
| stock, mapped with the slow Liberty | 160 | 0.60 | | -0.013 | 0.106 |
| stock | 160 | 0.60 | setup margin 0.3 ns | -0.047 | 0.099 |
| nor4 and or4 left out | 160 | 0.60 | | -0.072 | 0.101 |
| every four-input gate left out | 160 | 0.60 | | 0.049 | 0.098 |
| every four-input gate left out | 160 | 0.50 | | -0.094 | 0.099 |
| arithmetic swapped | 160 | 0.60 | | 0.040 | 0.129 |

Every run had 0 route violations. The first row had the asynchronous inputs bounded with clock latency, which does not touch these register paths. ABC's period target (ABC_CLOCK_PERIOD_IN_PS) made no difference, because the flow's ABC script does not use it.

## Settings kept

The flow now swaps the adder structures of the counters and comparators (SWAP_ARITH_OPERATORS, with OPENROAD_HIERARCHICAL) and keeps the four-input gates out of synthesis. Together they gave 0.11 to 0.13 ns at the slow corner over the neighbouring floorplans:

| Core (µm) | Density | Other | Setup, slow (ns) | Hold, fast (ns) |
|---|---|---|---|---|
| 160 | 0.60 | buffers 100 µm apart in the tree | 0.135 | 0.125 |
| 150 | 0.60 | the same | 0.113 | 0.126 |
| 170 | 0.60 | the same | 0.110 | 0.103 |
| 160 | 0.65 | the same | 0.043 | 0.100 |
| 160 | 0.60 | the same, setup margin 0.2 ns | 0.085 | 0.127 |
| 160 | 0.60 | buffers 50 µm apart | -0.019 | 0.126 |
| 160 | 0.60 | buffers 30 µm apart | 0.125 | 0.125 |

At 100 µm the clock root drove 16 branches against Liberty's fanout limit of 8, so the tree is built with buffers 30 µm apart, the last row. The 50 µm run shows that the margin still depends on the placement the flow happens to reach. A register between the count's handshake and the sequencer's decisions would shorten these paths. The RTL is unchanged here, because the logic bench, the reset test and the planted logic fault all run on it.
