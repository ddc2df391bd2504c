Test inputs of `tests/test_logic_faults.py`: the lane figures that `benches/logic.py` wrote from its own
block runs at tt (`signoff sim signoff/couple.toml logic`, schematic cells of this tree). They
are inputs of that unit test alone; no bench reads them, and the logic bench makes its own in every run.
