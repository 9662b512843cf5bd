# Garbled values in the bias check

A supply alter run printed `ib_obuf_nominal = 9.97584578Warning: singular matrix ...`. ngspice writes its warnings on stderr, and with both streams in one log a warning can land inside a printed line. The check read the truncated number and reported 9.98 A.

The check now redirects each `print` to its own values file and accepts a line only when the number runs to the end of it, so a garbled line fails the run. The warning itself comes from an internal node of an rppd segment during the operating-point search after `alter` and does not change the result.
