// Typical values, the fit of benches/model.py at tt (signoff sim signoff/ingate.toml model --corner tt).
// The model bench writes its own copy of this file at each corner.
parameter real STEP_MV = 20.5147;
parameter real STEP_LEVEL_V = 0.111999;
parameter real STEP_PER_V = 9.51855;
parameter real STEP_DRIFT = 0.00151172;
parameter real GATE_OPEN_NS = -0.103696;
parameter real GATE_OPEN_TAU_NS = 0.0302399;
parameter real GATE_CLOSE_NS = -0.411921;
parameter real GATE_CLOSE_TAU_NS = 0.0777348;
parameter real WINDOW_OPEN_DELAY_NS = 0.14;
parameter real WINDOW_CLOSE_DELAY_NS = 0.151;
parameter real LEVEL_GAIN = 0.815066;
parameter real LEVEL_SHIFT_V = 0.0370357;
parameter real LEVEL_TAU_US = 1.38204;
parameter real LEVEL_LIFT_MV = 0.0644106;
parameter real DROOP_MV_PER_US = -0.01681;
parameter real RELEASE_MV = 10.9966;
parameter real REFERENCE_RELEASE_MV = 8.494;
parameter real FOLLOWER_GAIN = 0.851323;
parameter real FOLLOWER_SHIFT_V = 0.397612;
parameter real NOISE_MV = 0.436295;
parameter real OFFSET_MV = 0;
