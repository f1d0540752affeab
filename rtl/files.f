rtl/khodie_pkg.sv
rtl/prbs_gen.sv
rtl/prbs_check.sv
rtl/scrambler.sv
rtl/tx_gearbox.sv
rtl/rx_gearbox.sv
rtl/lane_fifo.sv
rtl/lane_shift.sv
rtl/deskew_lane.sv
rtl/framing_lane.sv
rtl/lane_slice.sv
rtl/lane_map.sv
rtl/framing.sv
rtl/ring_meter.sv
rtl/deskew.sv
rtl/train_seq.sv
rtl/regs.sv
rtl/khodie_logic.sv
