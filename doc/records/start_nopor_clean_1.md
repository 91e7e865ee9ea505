# start_nopor_clean, attempt 1: a stronger or held start-up pull

The start without POR relaxes: the sensor's pull on `gate` drags x1 below vss through Cc, the core
overshoots, and the op-amp lets it collapse before the sensor fires again.

Tried on scratch copies of fouref_switches, coldstart at tt / ss / ff, then ss_bcs and ff_wcs,
schematic, counting the collapses:

| change | collapses |
|---|---|
| as drawn | 2 / 3 / 1 |
| RU two times longer | 2 / 3 / 1 |
| RU four times longer | 0 / 1 / 0 |
| RU six times longer | 0 / 0 / 0, but 2 at ss_bcs, and at tt the core crept with vraw near 0.2 V for 15 us |
| a switch holding x1 at vss while the sensor fires, RU as drawn | 0 / 1 / 0, and 1 at ss_bcs |
| the same switch, RU four times longer | the core did not start at any corner; at ff the switch's leakage moved vraw by 3 mV |

None was kept (doc/failures.md, "the start without POR relaxes through 1 to 3 collapses").
