# bias model with no corner
[corners]
