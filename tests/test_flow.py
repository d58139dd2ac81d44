"""Tests of benches/flow_figures.py on made-up flow reports, and of flow/constraint.sdc in OpenSTA."""

import contextlib
import io
import os
import re
import shutil
import subprocess
import sys
import tempfile
import unittest

HERE = os.path.dirname(os.path.abspath(__file__))
ROOT = os.path.dirname(HERE)
sys.path.insert(0, os.path.join(ROOT, "benches"))
import flow_figures  # noqa: E402

CASES = os.path.join(HERE, "cases")
RUN = os.path.join("ihp-sg13g2", "th_sequencer", "base")
ROUTE_LOG = os.path.join("logs", RUN, "5_2_route.log")
ROUTE_REPORT = os.path.join("reports", RUN, "5_route_drc.rpt")
DRC_REPORT = os.path.join("drc", "th_sequencer.lyrdb")
DRC_LOG = os.path.join("drc", "drc.log")
SLOW = os.path.join("sta", "slow.txt")
FAST = os.path.join("sta", "fast.txt")

KNOWN = {
    "violations": 6,
    "setup_slack_slow_ns": 0.4125,
    "hold_slack_slow_ns": 0.2161,
    "setup_slack_fast_ns": 1.6678,
    "hold_slack_fast_ns": -0.0627,
    "area_um2": 1613.0,
}


class Figures(unittest.TestCase):
    def setUp(self):
        self.work = tempfile.mkdtemp()
        self.addCleanup(shutil.rmtree, self.work)
        shutil.copytree(os.path.join(CASES, "flow"), self.work, dirs_exist_ok=True)

    def path(self, name):
        return os.path.join(self.work, name)

    def read(self, name):
        with open(self.path(name)) as handle:
            return handle.read()

    def write(self, name, text):
        with open(self.path(name), "w") as handle:
            handle.write(text)

    def edit(self, name, old, new):
        text = self.read(name)
        self.assertIn(old, text)
        self.write(name, text.replace(old, new))

    def restore(self, name):
        shutil.copy(os.path.join(CASES, "flow", name), self.path(name))

    def route(self, counts, listed, antenna=1):
        lines = [f"[INFO DRT-0199]   Number of violations = {count}." for count in counts]
        lines.append(f"[INFO ANT-0002] Found {antenna} net violations.")
        self.write(ROUTE_LOG, "\n".join(lines) + "\n")
        entry = "violation type: Short\n\tsrcs: net:a net:b\n\tbbox = ( 1, 2 ) - ( 3, 4 ) on Layer Metal2\n"
        self.write(ROUTE_REPORT, entry * listed)

    def fails(self, pattern):
        with self.assertRaisesRegex(flow_figures.FigureError, pattern):
            flow_figures.figures(self.work)

    # known answers
    def test_known_figures(self):
        result, layout = flow_figures.figures(self.work)
        self.assertEqual(result, KNOWN)
        self.assertEqual(list(result), list(KNOWN))
        self.assertEqual(layout["cells"], 91)
        self.assertEqual(layout["die_um"], (95.69, 95.69))
        self.assertEqual(layout["core_um"], (60.0, 56.7))

    def test_main_prints_the_figures(self):
        output = io.StringIO()
        with contextlib.redirect_stdout(output), contextlib.redirect_stderr(io.StringIO()):
            status = flow_figures.main(["flow_figures.py", self.work])
        self.assertEqual(status, 0)
        self.assertEqual(output.getvalue().splitlines(), [
            "violations = 6",
            "setup_slack_slow_ns = 0.4125",
            "hold_slack_slow_ns = 0.2161",
            "setup_slack_fast_ns = 1.6678",
            "hold_slack_fast_ns = -0.0627",
            "area_um2 = 1613",
        ])

    def test_clean_run_is_zero(self):
        self.route([12, 0], 0, antenna=0)
        self.edit(DRC_LOG, "Number of DRC errors: 3", "Number of DRC errors: 0")
        items = re.sub(r"<items>.*</items>", "<items>\n </items>", self.read(DRC_REPORT), flags=re.DOTALL)
        self.write(DRC_REPORT, items)
        self.assertEqual(flow_figures.figures(self.work)[0]["violations"], 0)

    # the router's last count, in either order
    def test_route_takes_the_last_count_falling(self):
        self.route([46, 7, 2], 2)
        self.assertEqual(flow_figures.figures(self.work)[0]["violations"], 2 + 1 + 3)

    def test_route_takes_the_last_count_rising(self):
        self.route([2, 7, 46], 46)
        self.assertEqual(flow_figures.figures(self.work)[0]["violations"], 46 + 1 + 3)

    # the larger DRC count, in either order
    def test_drc_takes_the_larger_count_from_the_log(self):
        self.edit(DRC_LOG, "Number of DRC errors: 3", "Number of DRC errors: 5")
        self.assertEqual(flow_figures.figures(self.work)[0]["violations"], 2 + 1 + 5)

    def test_drc_takes_the_larger_count_from_the_items(self):
        self.edit(DRC_LOG, "Number of DRC errors: 3", "Number of DRC errors: 1")
        self.assertEqual(flow_figures.figures(self.work)[0]["violations"], 2 + 1 + 3)

    def test_corners_keep_their_names(self):
        self.edit(SLOW, "hold_slack_ns = 0.2161", "hold_slack_ns = 0.3")
        result = flow_figures.figures(self.work)[0]
        self.assertEqual(result["hold_slack_slow_ns"], 0.3)
        self.assertEqual(result["hold_slack_fast_ns"], -0.0627)

    # missing or garbled inputs
    def test_missing_reports_fail(self):
        for name in (ROUTE_LOG, ROUTE_REPORT, DRC_REPORT, DRC_LOG, SLOW, FAST):
            with self.subTest(name=name):
                kept = self.path(name) + ".kept"
                os.rename(self.path(name), kept)
                try:
                    self.fails("cannot read")
                finally:
                    os.rename(kept, self.path(name))

    def test_route_report_must_agree_with_the_log(self):
        self.route([7, 2], 1)
        self.fails("lists 1 violations")

    def test_route_log_without_count_fails(self):
        self.write(ROUTE_LOG, "[INFO ANT-0002] Found 0 net violations.\n")
        self.fails("DRT-0199")

    def test_unsupported_drc_fails(self):
        self.write(DRC_REPORT, "DRC not supported on this platform\n")
        self.fails("not a report database")

    def test_drc_log_without_count_fails(self):
        self.edit(DRC_LOG, "Number of DRC errors: 3", "Number of DRC errors: three")
        self.fails("Number of DRC errors")

    def test_garbled_slack_fails(self):
        for value in ("1.2.3", "nan", "inf", ""):
            with self.subTest(value=value):
                self.restore(FAST)
                self.edit(FAST, "setup_slack_ns = 1.6678", f"setup_slack_ns = {value}")
                self.fails("setup_slack_ns")

    def test_untimed_slack_fails(self):
        self.edit(SLOW, "hold_slack_ns = 0.2161", "hold_slack_ns = 1e+30")
        self.fails("no path was timed")

    def test_missing_slack_fails(self):
        self.edit(SLOW, "hold_slack_ns = 0.2161\n", "")
        self.fails("has no hold_slack_ns")

    def test_constraint_warnings_fail(self):
        self.edit(FAST, "constraint_warnings = 0", "constraint_warnings = 7")
        self.fails("constraint_warnings")

    def test_unannotated_nets_fail(self):
        self.edit(SLOW, "unannotated_nets = 0", "unannotated_nets = 2")
        self.fails("unannotated_nets")

    def test_garbled_size_fails(self):
        self.edit(SLOW, "die_um = 95.69 x 95.69", "die_um = 95.69")
        self.fails("die_um")

    def test_corners_of_different_layouts_fail(self):
        self.edit(FAST, "area_um2 = 1613.0", "area_um2 = 1600.0")
        self.fails("same layout")

    def test_main_prints_nothing_on_failure(self):
        os.remove(self.path(FAST))
        output = io.StringIO()
        with contextlib.redirect_stdout(output), contextlib.redirect_stderr(io.StringIO()):
            status = flow_figures.main(["flow_figures.py", self.work])
        self.assertEqual(status, 1)
        self.assertEqual(output.getvalue(), "")


def statements(sdc):
    """write_sdc's commands, one a line, with continuations joined."""
    return [line for line in sdc.replace("\\\n", " ").splitlines() if line and not line.startswith("#")]


class Constraints(unittest.TestCase):
    """The SDC on a netlist whose rate select is a two-bit port, as the third rate will need."""

    @classmethod
    def setUpClass(cls):
        platform = os.path.join(os.environ.get("FLOW_HOME", "/opt/orfs/flow"), "platforms", "ihp-sg13g2")
        cls.work = tempfile.mkdtemp()
        script = os.path.join(cls.work, "read.tcl")
        with open(script, "w") as handle:
            handle.write(f"""
read_lef {platform}/lef/sg13g2_tech.lef
read_lef {platform}/lef/sg13g2_stdcell.lef
read_liberty {platform}/lib/sg13g2_stdcell_slow_1p08V_125C.lib
read_verilog {CASES}/flow_rate_bus.v
link_design th_sequencer
read_sdc {ROOT}/flow/constraint.sdc
with_output_to_variable warnings {{
    check_setup -verbose -unconstrained_endpoints -no_clock -no_input_delay -no_output_delay -multiple_clock -loops
}}
set handle [open {cls.work}/check.txt w]
puts -nonewline $handle [string trim $warnings]
close $handle
write_sdc -no_timestamp {cls.work}/written.sdc
""")
        run = subprocess.run(["openroad", "-no_init", "-no_splash", "-exit", script],
                             capture_output=True, text=True, timeout=120)
        if run.returncode != 0:
            raise RuntimeError(f"openroad failed: {run.stdout}{run.stderr}")
        with open(os.path.join(cls.work, "check.txt")) as handle:
            cls.warnings = handle.read()
        with open(os.path.join(cls.work, "written.sdc")) as handle:
            cls.sdc = statements(handle.read())

    @classmethod
    def tearDownClass(cls):
        shutil.rmtree(cls.work)

    def only(self, start):
        found = [line for line in self.sdc if line.startswith(start)]
        self.assertEqual(len(found), 1, start)
        return found[0]

    def test_nothing_unconstrained(self):
        self.assertEqual(self.warnings, "")

    def test_both_rate_bits_bounded_and_not_hold_timed(self):
        for start in ("set_max_delay", "set_false_path -hold"):
            line = self.only(start)
            for port in ("{rate[0]}", "{rate[1]}", "{rst_n}"):
                self.assertIn(port, line)
            self.assertNotIn("{clk}", line)

    def test_both_rate_bits_have_input_delays(self):
        for port in ("rate[0]", "rate[1]"):
            delays = [line for line in self.sdc if line.startswith("set_input_delay") and f"{{{port}}}" in line]
            self.assertEqual(sorted(line.split()[1] for line in delays), ["0.0000", "1.5000"])

    def test_outputs_against_both_edges(self):
        for port in ("track", "track_early", "hold", "ota_on", "sample", "clear"):
            delays = [line for line in self.sdc if line.startswith("set_output_delay") and f"{{{port}}}" in line]
            self.assertEqual(len(delays), 4, port)
            self.assertEqual(sum("-clock_fall" in line for line in delays), 2, port)
            self.assertEqual(sorted(line.split()[1] for line in delays), ["0.0000", "0.0000", "1.0000", "1.0000"])


if __name__ == "__main__":
    unittest.main()
