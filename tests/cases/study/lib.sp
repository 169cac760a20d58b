* a bench that brings its own models, which the runner refuses
.lib /models/cornerMOSlv.lib mos_tt
.end
