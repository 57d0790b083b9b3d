* Temperature of the stand-ins, in place of the kit's models, which they do not use
.temp 25
