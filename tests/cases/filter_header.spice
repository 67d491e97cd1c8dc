* corner parameters for the filter alone, as the signoff header gives them
.param res_scale=1 cap_scale=1 wire_scale=1
