import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

from himara import bench, chain, headroom, measure      # noqa: E402

N = 15
TRIM_CODE = 16
VIN_MAX = 0.42


def deck(s, devices):
    lines = [f"* headroom at {s.corner}", f".include {s.header}", f".include {s.netlist}",
             # LP and LN float while RST is low, and at slow the solver fails on every
             # amplification point without a level for them: 1 pA a volt to ground
             ".option rshunt=1e12",
             f"VDDA vdda 0 {s.vdd}", "VSSA vssa 0 0", f"VDDD vddd 0 {s.vddd}", "VSSD vssd 0 0",
             "IIREF iref 0 10u", "RIREF iref 0 20meg"]
    for name, level in zip(("trim4", "trim3", "trim2", "trim1", "trim0"),
                           bench.trim_levels(TRIM_CODE, s.vdd)):
        lines += [f"V{name} {name}_s 0 {level}", f"R{name} {name}_s {name} 1k"]
    taps = " ".join(f"t{k}" for k in range(N, 0, -1))
    lines += ["XDAC vdda vssa iref trim4 trim3 trim2 trim1 trim0 top vbp himara_trimdac",
              "XVLB vbp vlb vdda vssd himara_vlb",
              f"XLAD top {taps} vssa himara_ladder",
              "VVIN vins 0 0", f"RS vins vin {bench.RS_OHM}",
              # storage with RST high, amplification with it low; EQ and LAT stay low, so the
              # preamp outputs are free
              "VRST rsts 0 {}".format(s.vddd), "RRST rsts rst 1k",
              "VLOW lows 0 0", "RLOW lows low 1k"]
    lines += [f"X{k} vin t{k} vbp vlb rst low low q{k} qb{k} vdda vssa vddd vssd himara_slice"
              for k in range(1, N + 1)]
    # vsat is the PSP model's Vds - Vdsat
    vectors = ["v(vin)"] + [f"v(t{k})" for k in range(1, N + 1)]
    for k in range(1, N + 1):
        for path in devices["tail"] + [p for g in sorted(devices["pair"]) for p in devices["pair"][g]]:
            vectors += [headroom.probe(f"x{k}", path, "vsat"), headroom.probe(f"x{k}", path, "ids")]
    lines += [".control", "save " + " ".join(vectors), "set wr_singlescale",
              f"dc vvin 0 {VIN_MAX} {VIN_MAX / 2}",
              "wrdata store.txt " + " ".join(vectors),
              "alter vrst dc = 0",
              f"dc vvin 0 {VIN_MAX} 0.01",
              "wrdata amp.txt " + " ".join(vectors),
              ".endc"]
    return lines, vectors


def read_state(path, vectors, devices, points):
    d = measure.read_wrdata(path, vectors)
    vin = d["v(vin)"]
    if len(vin) != points:
        raise RuntimeError(f"{path}: {len(vin)} sweep points, expected {points}")
    slices = []
    for k in range(1, N + 1):
        def pick(path):
            return (d[headroom.probe(f"x{k}", path, "vsat")], d[headroom.probe(f"x{k}", path, "ids")])
        slices.append({"tail": [pick(p) for p in devices["tail"]],
                       "pair": {g: [pick(p) for p in ps] for g, ps in devices["pair"].items()}})
    return vin, [float(d[f"v(t{k})"][0]) for k in range(1, N + 1)], slices


def main():
    s = bench.Setting()
    devices = headroom.preamp_devices(chain.subcircuits(s.netlist.read_text()))
    lines, vectors = deck(s, devices)
    bench.run_ngspice("\n".join(lines), s.dir / "headroom.sp")

    found = {}
    for state, points in (("store", 3), ("amp", 43)):
        vin, taps, slices = read_state(s.dir / f"{state}.txt", vectors, devices, points)
        found[state] = headroom.margins(vin, taps, slices)
    amp, store = found["amp"], found["store"]
    worst = min(amp["worst"], store["worst"], key=lambda w: w[0])
    state = "amplification" if worst is amp["worst"] else "storage"

    print(f"tail and pair fingers a slice: {len(devices['tail'])}, "
          + ", ".join(f"{g} {len(p)}" for g, p in sorted(devices["pair"].items())))
    print(f"worst: {state}, slice {worst[1]}, {worst[2]}, VIN {worst[3] * 1e3:.0f} mV")
    print(f"sat_margin_mv = {worst[0] * 1e3:.2f}")
    print(f"amp_margin_mv = {amp['worst'][0] * 1e3:.2f}")
    print(f"store_margin_mv = {store['worst'][0] * 1e3:.2f}")
    print(f"near_margin_mv = {amp['near'] * 1e3:.2f}")
    print(f"tail_margin_mv = {min(amp['tail'], store['tail']) * 1e3:.2f}")
    print(f"pair_margin_mv = {min(amp['pair'], store['pair']) * 1e3:.2f}")
    print(f"tail_ua_min = {min(amp['itail'][0], store['itail'][0]) * 1e6:.2f}")
    print(f"tail_ua_max = {max(amp['itail'][1], store['itail'][1]) * 1e6:.2f}")


if __name__ == "__main__":
    main()
