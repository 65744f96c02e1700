// Typical values, the fit of benches/model.py at tt (signoff sim signoff/ingate.toml model --corner tt).
// The model bench writes its own copy of this file at each corner.
parameter real STEP_GAIN = 0.0813761;
parameter real CUT_V = 0.371455;
parameter real STEP_DRIFT = 0.000614265;
parameter real GATE_OPEN_NS = -0.0888473;
parameter real GATE_OPEN_TAU_NS = 0.00443877;
parameter real GATE_CLOSE_NS = -0.43927;
parameter real GATE_CLOSE_TAU_NS = 0.0662406;
parameter real WINDOW_OPEN_DELAY_NS = 0.148;
parameter real WINDOW_CLOSE_DELAY_NS = 0.178;
parameter real LEVEL_GAIN = 0.750906;
parameter real LEVEL_SHIFT_V = 0.0113308;
parameter real LEVEL_TAU_US = 0.73762;
parameter real LEVEL_LIFT_MV = 0.236701;
parameter real DROOP_MV_PER_US = -0.02285;
parameter real RELEASE_MV = 2.4397;
parameter real REFERENCE_RELEASE_MV = 2.818;
parameter real FOLLOWER_GAIN = 0.851323;
parameter real FOLLOWER_SHIFT_V = 0.397612;
parameter real NOISE_MV = 0.339356;
parameter real OFFSET_MV = 0;
