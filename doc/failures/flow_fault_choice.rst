Layout faults that the flow bench could not judge
=================================================

Three layout faults were tried on copies of the flow before the planted one.
With routing held to M2 to M3 (clock from M2) the detailed router stopped
with DRT-0255 on nets to the top-level pins, which the pin placer puts on M4
and M5, so the bench ended without figures. With M2 to M4 and the clock from
M3 the global route used 17% of its resources, and the first routing pass
left 1568 violations against 1484 of the product, so the layout was expected
to route clean as well. A die of 36 µm (83% of the core filled, placement
density 0.95) placed and routed, but its passes left 1936, 197 and 132
violations, still falling, and at about ten minutes a pass it would have
outlasted the bench's time. The planted fault holds the detailed router to
its initial route and one repair pass instead, which leaves 169 violations.
