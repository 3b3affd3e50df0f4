Band assertion fired at a reset from lock
=========================================

A first draft of the short-reset case applied the 1 µs reset to a locked
loop. The loop model's rule that the band holds while the pumps run saw the
band return to 8 at the reset edge before pump_en fell, since both are
cleared by the same asynchronous reset in one time step, and counted one
failed assertion. The design does nothing wrong there. The case now resets
at power-up and again halfway through the filter wait, where the pumps are
off.
