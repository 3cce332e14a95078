from mustel.model.loop import (LoopParameters, ModelError, crossover_hz, fast_path, impedance, open_loop,
                               open_loop_phase_deg, phase_margin_deg, slow_crossover_hz, slow_path,
                               step_offsets)

__all__ = ["LoopParameters", "ModelError", "crossover_hz", "fast_path", "impedance", "open_loop",
           "open_loop_phase_deg", "phase_margin_deg", "slow_crossover_hz", "slow_path", "step_offsets"]
