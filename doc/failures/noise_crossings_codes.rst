Crossings without the model bench's codes
==========================================

The noise budget was run once at the seven crossings of tools/crossings.py
through the model bench, on commit 43ef888. At ss_cold_low and ss_cold_high
the model bench's block decks did not reach an operating point at -40 °C,
and at ff_rc_high and tt_rc_high its ring current deck saw fewer than three
ring edges after 3.69 ns, so the model bench stopped before the budget. Run
on its own with the codes of the nearest corner, the budget found the ring
17% fast at ss_cold_low, 30% fast at ss_cold_high and 11% slow at
tt_rc_high and stopped, as it must more than 8% from 3.2 GHz, and at
ff_rc_high the ring had not started before the first kick. The budget needs
the crossing's own codes, from the model bench's cold lock or from the ring
bench at the crossing, and the block decks of the model bench need to run
at -40 °C on ss and with the passives at 1.2.

The block decks were later mended at these crossings (design failure notes
"Ring current deck of the model bench fails at the crossings", "Standby and
pump sweeps of the model bench lost at ss and -40 °C" and "Divider and
comparator decks of the model bench stop at the crossings"). The model bench
then ran at all seven crossings on commit eee71b2 and passed its own codes
to the budget (noise datasheet, Section 6).
