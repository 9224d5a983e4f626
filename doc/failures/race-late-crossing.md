# Race measure dropped a late input

The race measure took a latch's first input crossing from a quarter period before its closing edge to
half a period after it, and skipped the edge when that crossing came before the edge. An input that
arrives late, or one that races through while the latch still reads, then gave no figure at all
instead of a bad one, and a register where every latch did so would only have failed for having no
crossings.

Fix: a crossing in the quarter period before the edge is scored as a negative margin, from the
crossing to the moment the latch's read side closes. A pytest case with the input flipping 100 ps
before each edge reads -168 ps, and fails on the old code, which returned no margin.
