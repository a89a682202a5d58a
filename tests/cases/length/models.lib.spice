* model library cases for length::model_bins
.lib good
.include good.spice
.endl good

.lib garbled
.include garbled.spice
.endl garbled

.lib nolmax
.include nolmax.spice
.endl nolmax

.lib twice
.include good.spice
.include again.spice
.endl twice

.lib nested
.lib "models.lib.spice" good
.endl nested
