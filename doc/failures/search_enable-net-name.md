# search_enable: search lines never rose

The first search path fed the gated enable to the drivers on a net named `sen`, inside
a subcircuit whose port is `SEN`. SPICE names are not case-sensitive, so the gate's
output was its own input. The search bench at tt found no SAE_ML edge and no
search-line edge, and every measurement failed.

The gated net is now `sen_drv` in `spice/search_path.spice`. In the macro the control's
output is `SEN_CLK` and the gated one `SEN`.
