"""Sequencer for d_cosim"""

import os

# ngspice lowercases the text of a .model line, sim_args included, so d_cosim is
# given this lowercase name relative to the run folder, never an absolute path.
LINK = "lescad_seq.vvp"


class SequencerError(RuntimeError):
    pass


def link(vvp, workdir):
    """Link the compiled sequencer into the run folder and return the name for sim_args."""
    if not os.path.isfile(vvp):
        raise SequencerError(f"the compiled sequencer {vvp} is missing (make sim builds it)")
    if os.path.getsize(vvp) == 0:
        raise SequencerError(f"the compiled sequencer {vvp} is empty (make sim builds it)")
    path = os.path.join(workdir, LINK)
    if os.path.lexists(path):
        os.remove(path)
    os.symlink(os.path.abspath(vvp), path)
    return LINK


def model_line(name, sim_args):
    """The d_cosim model card of the sequencer."""
    if sim_args != sim_args.lower() or os.path.isabs(sim_args):
        raise SequencerError(f"d_cosim would lowercase {sim_args}: give it a lowercase relative name")
    return f".model {name} d_cosim simulation=\"ivlng\" sim_args=[\"{sim_args}\"]"
