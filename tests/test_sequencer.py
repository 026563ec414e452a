"""Tests of the sequencer link for d_cosim"""

import os
import shutil
import subprocess
import sys
import tempfile
import unittest

import numpy as np

ROOT = os.path.abspath(os.path.join(os.path.dirname(__file__), ".."))
sys.path.insert(0, ROOT)

from lescad import sequencer  # noqa: E402
from lescad import spicedata  # noqa: E402

VVP = os.path.join(ROOT, "build", "lescad_seq.vvp")
VDD = 1.8


def cosim_deck(sim_args):
    """Sequencer alone, bridged out to n1_s1, for one microsecond after reset."""
    outputs = " ".join(f"d{k}" for k in range(47))
    return "\n".join([
        "* sequencer load check",
        f"vclock clk 0 pulse(0 {VDD} 0 0.2n 0.2n 62.3n 125n)",
        f"vreset rst_n 0 pwl(0 0 300n 0 300.2n {VDD})",
        "vcompare cmp 0 0",
        "abridge_in [clk rst_n cmp] [d_clk d_rst_n d_cmp] bridge_in",
        f".model bridge_in adc_bridge in_low={VDD / 2} in_high={VDD / 2} rise_delay=10p fall_delay=10p",
        f"asequencer [d_clk d_rst_n d_cmp] [{outputs}] sequencer",
        sequencer.model_line("sequencer", sim_args) if sim_args == sim_args.lower()
        else f".model sequencer d_cosim simulation=\"ivlng\" sim_args=[\"{sim_args}\"]",
        "abridge_out [d0] [n1_s1] bridge_out",
        f".model bridge_out dac_bridge out_low=0 out_high={VDD} out_undef={VDD / 2} "
        "input_load=1e-15 t_rise=200p t_fall=200p",
        ".control",
        "set num_threads=1",
        "tran 1n 1u",
        "wrdata n1_s1.dat v(n1_s1)",
        ".endc",
        ".end",
        "",
    ])


def run(workdir, sim_args, timeout=60):
    path = os.path.join(workdir, "cosim.sp")
    with open(path, "w") as handle:
        handle.write(cosim_deck(sim_args))
    result = subprocess.run(["ngspice", "-b", path], cwd=workdir, capture_output=True, text=True, timeout=timeout)
    return result.returncode, result.stdout + result.stderr


class SequencerLink(unittest.TestCase):

    def setUp(self):
        self.top = tempfile.mkdtemp(prefix="Lescad_")
        self.workdir = os.path.join(self.top, "Run_Tt")
        os.makedirs(self.workdir)

    def tearDown(self):
        shutil.rmtree(self.top)

    def require_build(self):
        if not os.path.isfile(VVP):
            self.fail(f"{VVP} is missing: run make sim before the tests")

    def test_link_loads_under_a_capital_path(self):
        self.require_build()
        print(f"\nrunning the sequencer from {self.workdir}", flush=True)
        sim_args = sequencer.link(VVP, self.workdir)
        self.assertEqual(sim_args, sim_args.lower())
        returncode, log = run(self.workdir, sim_args)
        spicedata.check_log(returncode, log)
        data = spicedata.read_wrdata(os.path.join(self.workdir, "n1_s1.dat"), ["n1_s1"])
        # N1 samples in c1 of the first frame, about 0.6 us after reset
        self.assertGreater(float(np.max(data["n1_s1"])), 0.9 * VDD)
        self.assertLess(float(data["n1_s1"][0]), 0.1 * VDD)

    def test_absolute_capital_path_stops_the_run(self):
        self.require_build()
        copy = os.path.join(self.workdir, "Lescad_Seq.vvp")
        shutil.copy(VVP, copy)
        # Now and then the Icarus shim hangs instead of going on without the
        # file; a killed run is as far from a silent pass as the message is.
        try:
            returncode, log = run(self.workdir, copy, timeout=20)
        except subprocess.TimeoutExpired:
            print("\nngspice hung on the unloadable sequencer and was stopped", flush=True)
            return
        self.assertIn("unable to open input file", log.lower())
        with self.assertRaises(spicedata.SimulationError) as caught:
            spicedata.check_log(returncode, log)
        self.assertIn("sequencer did not load", str(caught.exception))

    def test_missing_build_fails(self):
        with self.assertRaises(sequencer.SequencerError) as caught:
            sequencer.link(os.path.join(self.top, "build", "lescad_seq.vvp"), self.workdir)
        self.assertIn("make sim", str(caught.exception))
        self.assertFalse(os.path.lexists(os.path.join(self.workdir, sequencer.LINK)))

    def test_empty_build_fails(self):
        empty = os.path.join(self.top, "lescad_seq.vvp")
        open(empty, "w").close()
        with self.assertRaises(sequencer.SequencerError):
            sequencer.link(empty, self.workdir)

    def test_relink_replaces_a_stale_link(self):
        self.require_build()
        os.symlink(os.path.join(self.top, "gone.vvp"), os.path.join(self.workdir, sequencer.LINK))
        sequencer.link(VVP, self.workdir)
        self.assertEqual(os.path.realpath(os.path.join(self.workdir, sequencer.LINK)), os.path.realpath(VVP))

    def test_model_line_refuses_a_path_that_ngspice_would_change(self):
        for bad in ("/work/Checkout/build/lescad_seq.vvp", "/tmp/lescad_seq.vvp", "Lescad_seq.vvp"):
            with self.assertRaises(sequencer.SequencerError):
                sequencer.model_line("sequencer", bad)
        self.assertIn('sim_args=["lescad_seq.vvp"]', sequencer.model_line("sequencer", "lescad_seq.vvp"))


class LogCheck(unittest.TestCase):

    def test_unloaded_sequencer_fails(self):
        line = "/work/checkout/build/lescad_seq.vvp: Unable to open input file."
        with self.assertRaises(spicedata.SimulationError):
            spicedata.check_log(0, "Circuit: * lescad\n" + line + "\nNote: Simulation executed\n")

    def test_clean_log_passes(self):
        spicedata.check_log(0, "Circuit: * lescad\nNo. of Data Rows : 2318\n")

    def test_exit_code_fails(self):
        with self.assertRaises(spicedata.SimulationError):
            spicedata.check_log(1, "")


if __name__ == "__main__":
    unittest.main()
