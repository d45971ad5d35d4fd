* Global parameters of the made-up kit nokit, included by nokit_models.spice
.param nokit_avt = 4e-3
.param nokit_abeta = 0.03
