# Pair units with partial diffusion contacts

## What failed
While cutting the tank's wiring we drew the pair units with diffcov 60 and then 40, so that the li strips of the drain and source fingers would overlap over a shorter length. LVS failed on both: the layout had 45 nets against the schematic's 44, with the n-well of the pair rows on a net of its own apart from tail.

## Cause
The li jumpers that tie the outer source strips to the guard ring (ring_top and ring_bottom in vco_pair_unit) start 2.45 um from the centre of the unit. With a shorter diffusion contact the source li ends near 1.5 um, so the jumpers no longer touched it and the wells of the pair floated from their sources.

## Fix
We kept diffcov at 100 and cut only the metal1 over the strips (viasrc and viadrn), which gave most of the saving without the longer current path in the diffusion that partial contacts bring. The jumpers are unchanged.
