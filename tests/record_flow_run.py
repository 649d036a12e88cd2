import argparse
import hashlib
import json
import sys
from pathlib import Path

from agedlib import flow, mapping

ENUMERATED = 1
KEPT = {"checks": ("startpoint", "endpoint", "data_arrival_time", "source_path"),
        "point": ("instance", "cell", "pin", "arrival", "slew", "capacitance")}
OUTPUTS = {"guardband": ("paths.json", "disabled.txt", "edge_counts.txt"),
           "readsdf": ("annotated.txt", "annotated.json")}


def trimmed(text):
    checks = json.loads(text)["checks"]
    kept = []
    for check in checks:
        entry = {key: check[key] for key in KEPT["checks"] if key != "source_path"}
        entry["source_path"] = [{key: point[key] for key in KEPT["point"] if key in point}
                                for point in check["source_path"]]
        kept.append(json.dumps(entry, separators=(",", ":")))
    return '{"checks":[\n' + ",\n".join(kept) + "\n]}\n"


def dumped(record):
    """One line per run, replay and output, so that the file reads and diffs line by line."""
    lines = ["{"]
    for number, key in enumerate(sorted(record)):
        value = record[key]
        end = "," if number + 1 < len(record) else ""
        if isinstance(value, dict) and value:
            items = [f" {json.dumps(name)}: {json.dumps(value[name], sort_keys=True)}"
                     for name in sorted(value)]
            lines += [f"{json.dumps(key)}: {{", ",\n".join(items), "}" + end]
        else:
            lines.append(f"{json.dumps(key)}: {json.dumps(value)}{end}")
    return "\n".join(lines) + "\n}\n"


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("fresh", type=Path)
    parser.add_argument("aged", type=Path)
    parser.add_argument("netlists", type=Path)
    parser.add_argument("out", type=Path)
    arguments = parser.parse_args()
    build = Path("build/record/flow").resolve()
    record = {"written_by": "python3 tests/record_flow_run.py " + " ".join(sys.argv[1:]),
              "enumerated": ENUMERATED, "maps": {}, "runs": {}, "replays": {}, "contents": {}}

    def name(value):
        value = Path(value).resolve()
        return f"build/{value.relative_to(build)}" if value.is_relative_to(build) else value.name

    def store(text):
        digest = hashlib.sha1(text.encode()).hexdigest()[:12]
        record["contents"][digest] = text
        return digest

    run_sta, map_design, replay_path = flow.run_sta, mapping.map_design, flow.replay_path

    def recording_sta(script, settings, folder):
        output = run_sta(script, settings, folder)
        stem = Path(script).stem
        names = OUTPUTS.get(stem) or sorted(path.name for path in Path(folder).iterdir()
                                            if path.name.startswith("stage_")) + ["path.json"]
        files = {}
        for file in names:
            text = (Path(folder) / file).read_text()
            files[file] = store(trimmed(text) if file.endswith(".json") else text)
        record["runs"][f"{name(folder)} {stem}"] = {
            "settings": {key: name(value) if isinstance(value, Path) else str(value)
                         for key, value in settings.items()},
            "files": files}
        return output

    def recording_map(liberty, verilog, top, out_dir):
        result = map_design(liberty, verilog, top, out_dir)
        record["maps"][name(out_dir)] = {"liberty": Path(liberty).name, "design": Path(verilog).name,
                                         "cells": result.cells}
        return result

    def recording_replay(path, corner, folder, kit, title):
        result = replay_path(path, corner, folder, kit, title)
        record["replays"][name(folder)] = {
            "corner": corner.name, "key": list(path.key), "delay": result.delay,
            "stages": result.stages,
            "plans": [[plan.incoming, plan.edge, [list(side) for side in plan.state.side],
                       plan.state.sense] for plan in result.plans]}
        return result

    flow.run_sta, mapping.map_design, flow.replay_path = recording_sta, recording_map, \
        recording_replay
    flow.ENUMERATED = ENUMERATED
    mapping.DESIGN = mapping.ROOT / "tests" / "cases" / "flow_adder_cmp_2bit.v"
    namespace = argparse.Namespace(
        fresh=arguments.fresh, aged=[arguments.aged], build=build, netlists=arguments.netlists,
        report=build.parent / "guardband.md", slew_point=flow.SLEW_POINT,
        load_point=flow.LOAD_POINT, kit="ihp-sg13g2")
    result, missed = flow.run_flow(namespace, "record", 0.0)
    record["missed"] = missed
    arguments.out.write_text(dumped(record))
    print(f"wrote {arguments.out}: {len(record['runs'])} sta runs, "
          f"{len(record['contents'])} distinct outputs, {arguments.out.stat().st_size} bytes")
    return 0


if __name__ == "__main__":
    sys.exit(main())
