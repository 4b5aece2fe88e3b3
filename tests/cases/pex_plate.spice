* two plates over the substrate, for kpex
.subckt plate M1P M5P
.ends plate
