Drift deck window closed before the third edge
==============================================

The drift deck times two periods of each band, from the first rising edge
after 2.5 ns to the third, in a fresh transient at -40 and at 125 °C. Its
first window ended at a fixed stop at 3.5 ns, where the codes switch from
the 3.2 GHz band to the 4.0 GHz band, and the second window was timed from
3.9 ns to a stop at 4.8 ns. At tt with rfac 0.8 the band nearest 3.2 GHz
(band 3 at 2.97 GHz at 25 °C) ran at 2.85 GHz at 125 °C, its third edge
came after the stop, and the deck ended with "no oscillation at 125 C". The
windows now follow the period measured at 25 °C. The codes switch four
3.2 GHz periods after 2.5 ns, and the 4.0 GHz band is timed from 0.4 ns
after the switch for four of its own periods. Each window then holds three
edges of a band that runs up to a quarter slower than at 25 °C. At the CI
corners the 3.2 GHz figures are unchanged and the 4.0 GHz drift moved by at
most 0.009 points (Corner crossings, Section 5).
