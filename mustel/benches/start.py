import sys

from mustel import spice
from mustel.benches import oscillator as osc
from mustel.benches import quad
from mustel.benches import ring


# The start-up and restart runs cost about as much as the rest of the ring bench, so they are a bench of
# their own and run beside it. They take the start-up band's step from the same two pilot runs as the ring
# bench's preset (bands 0 and 31; band 31 is the start-up band). The three runs after the pilots are
# independent and run at once, because the start-up run alone sets the bench's time.

def main():
    folder = spice.work_folder(f"build/work/ring/start_{osc.corner_tag()}")

    # PILOTS
    top, bottom = quad.end_bands(folder / "pilot")

    # START-UP AND RESTART
    runs = [(ring.startup_run, folder / "startup", bottom), (ring.settled_run, folder / "settled", bottom),
            (ring.restart, folder / "restart", ring.TARGET * 0.7)]
    early, settled, (holds, emptied, restarted, vr_left, node_left, first) = spice.together(runs, ring.WORKERS)

    print(f"f_top_ghz = {top / 1e9:.4f}")
    print(f"f_bottom_ghz = {bottom / 1e9:.4f}")
    print(f"wait_cycles = {ring.WAIT_CYCLES}")
    print(f"startup_error_pct = {abs(early / settled - 1) * 100:.4f}")
    print(f"startup_f_ghz = {early / 1e9:.4f}")
    print(f"settled_f_ghz = {settled / 1e9:.4f}")
    print(f"stopped_holds = {holds}")
    print(f"restart_vr_mv = {vr_left * 1e3:.2f}")
    print(f"restart_node_mv = {node_left * 1e3:.2f}")
    print(f"restart_emptied = {emptied}")
    print(f"restart_started = {restarted}")
    print(f"restart_first_edge_ns = {first * 1e9:.2f}")
    print(f"restart_ok = {int(emptied and restarted)}")
    print(f"cpu_s = {osc.cpu_seconds():.1f}")


if __name__ == "__main__":
    sys.exit(main())
