"""Own device primitives (no kit PCell is used): MOSFET, substrate/well tap, MIM capacitor, via stacks."""
