model/khodie_model_pkg.sv
model/tx_model.sv
model/channel_model.sv
model/rx_amp_model.sv
model/sampler_model.sv
model/clk_path_model.sv
model/dly_ring_model.sv
model/lane_model.sv
model/link_model.sv
