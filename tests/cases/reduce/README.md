# Cases of libas.reduce

Written by hand for tests/test_reduce.py, in the form that `signoff extract` writes (its first line
names Magic; sub-nodes carry `__` in their names). Each is a two-transistor cell with wire
resistors and capacitors:

- `under_first.spice`, `over_first.spice`: a 4.99 ohm and a 5.01 ohm wire resistor in series on
  net A, in the two orders of their cards; `exact.spice`: a resistor of exactly 5 ohm (not under 5).
- `named.spice`: a 1 ohm resistor between two named nets (kept) and a 1 ohm loop on one node.
- `garbled_value.spice`, `no_subckt.spice`, `two_subckts.spice`, `not_magic.spice`,
  `no_device.spice`, `bad_card.spice`: inputs that must fail.
