tx_driver: tail headroom lost with shared tap pairs
===================================================

The tap pairs were first shared by the six segments as one device of 9.45 um in 7 fingers, the same total width as the 63 separate 0.15 um devices that they replaced. At slow, with the post tap at code 63, the tail node of the live pair fell from 0.332 V to 0.286 V, and the tap's end weight dropped from 822 uA to 801 uA. A minimum-width finger carries more current per micrometre at a given gate voltage than a wide one, so the wide fingers needed more gate-source voltage for the same 819 uA.

The pairs are now drawn as 63 fingers of 0.15 um (m=63), which restores the tail node to 0.332 V and the end weight to 823 uA at slow. Wider fingers of 1.4 um would need about 14 um in all for the same headroom, which adds input capacitance on dd and the neighbours' data. With the pairs shared, the tap's current density follows the code. An operating-point sweep of the post tap at slow gave an integral nonlinearity within 0.1 of a 26 uA step over the whole code range.
