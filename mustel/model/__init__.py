from mustel.model.loop import (LoopParameters, ModelError, crossover_hz, impedance, open_loop,
                               open_loop_phase_deg, phase_margin_deg, step_offsets)

__all__ = ["LoopParameters", "ModelError", "crossover_hz", "impedance", "open_loop", "open_loop_phase_deg",
           "phase_margin_deg", "step_offsets"]
