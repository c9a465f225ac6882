"""The stage with an ideal gate drive whose high level falls short of VDD: what G's swing is worth."""

from concurrent.futures import ThreadPoolExecutor

import stage
import study

SHORT_V = (0.0, 0.15, 0.3)
CORNERS = ("ss_lv_hot", "ff_lv_hot")


def ideal(short):
    # 80 ps rise, 50 ps fall, 55 % duty
    return (".subckt classe_driver RFIN EN VDD G VSS\n"
            f"VG G VSS pulse(0 {{vdd - {short}}} 0 80p 50p {{0.55 / f0 - 65p}} {{1 / f0}})\n.ends\n")


def one(job):
    short, corner = job
    saved, study.driver = study.driver, lambda v: ideal(short)
    try:
        return stage.run(f"gswing{short}", {}, corner)
    finally:
        study.driver = saved


if __name__ == "__main__":
    jobs = [(s, c) for s in SHORT_V for c in CORNERS]
    with ThreadPoolExecutor(1) as pool:
        for (short, corner), f in zip(jobs, pool.map(one, jobs)):
            print(f"G {1e3 * short:3.0f} mV short  {corner:10s} pout_dbm {f['pout_dbm']:.2f} de_pct {f['de_pct']:.1f} "
                  f"vds_sw_max {f['vds_sw_max']:.3f}")
