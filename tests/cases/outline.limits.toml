kind = "cells"

# kb_tiny is 0.96 x 3.78 um = 3.6288 um2

[[spec]]
name = "tiny_under"
figure = "kb_tiny.area_um2"
max = 3.629
unit = "um2"

[[spec]]
name = "tiny_over"
figure = "kb_tiny.area_um2"
max = 3.628
unit = "um2"

[[spec]]
name = "tiny_band"
figure = "kb_tiny.area_um2"
min = 3.628
max = 3.629
unit = "um2"

[[spec]]
name = "tiny_band_low"
figure = "kb_tiny.area_um2"
min = 3.629
max = 3.7
unit = "um2"

[[spec]]
name = "tiny_band_high"
figure = "kb_tiny.area_um2"
min = 3.5
max = 3.628
unit = "um2"

[[spec]]
name = "tiny_ratio"
figure = "cdly.ratio1"
min = 1.35
