kind = "cells"

[[spec]]
name = "tiny_under"
figure = "kb_tiny.area_um2"
max 3.629
unit = "um2"
