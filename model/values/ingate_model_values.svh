// Typical values, the fit of benches/model.py at tt (signoff sim signoff/ingate.toml model --corner tt).
// The model bench writes its own copy of this file at each corner.
parameter real STEP_GAIN = 0.0689888;
parameter real CUT_V = 0.474007;
parameter real STEP_DRIFT = -3.99951e-06;
parameter real GATE_OPEN_NS = -0.0868275;
parameter real GATE_OPEN_TAU_NS = 0.00297084;
parameter real GATE_CLOSE_NS = -0.305657;
parameter real GATE_CLOSE_TAU_NS = 0.0770344;
parameter real WINDOW_OPEN_DELAY_NS = 0.139;
parameter real WINDOW_CLOSE_DELAY_NS = 0.142;
parameter real LEVEL_GAIN = 0.878107;
parameter real LEVEL_SHIFT_V = 0.0150808;
parameter real LEVEL_TAU_US = 1.51626;
parameter real LEVEL_LIFT_MV = 0.182192;
parameter real DROOP_MV_PER_US = -0.0095;
parameter real RELEASE_MV = 2.523;
parameter real REFERENCE_RELEASE_MV = 2.818;
parameter real FOLLOWER_GAIN = 0.850776;
parameter real FOLLOWER_SHIFT_V = 0.396961;
parameter real NOISE_MV = 0.386107;
parameter real OFFSET_MV = 0;
