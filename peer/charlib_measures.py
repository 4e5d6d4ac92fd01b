# CharLib asks for a customised PySpice that no package registry serves, and PySpice 1.5 from
# PyPI stands in for it. Its shared-mode run hands back the waveforms but not ngspice's .meas
# results, so CharLib stops with "IndexError: prop_in_out". We read the "name = value" lines
# that ngspice prints during the run into the analysis, then start CharLib's own command line.

import re
import sys

from PySpice.Spice.NgSpice.Simulation import NgSpiceSharedCircuitSimulator
from charlib.characterizer.run import main

MEASURE_LINE = re.compile(r'^\s*(\w+)\s*=\s*([-+]?[0-9.]+(?:[eE][-+]?[0-9]+)?)\b')
shared_run = NgSpiceSharedCircuitSimulator._run


def run_with_measures(simulator, analysis_method, *args, **kwargs):
    analysis = shared_run(simulator, analysis_method, *args, **kwargs)
    names = {measure.parameters[1].lower() for measure in simulator._measures}
    for line in simulator.ngspice._stdout:
        match = MEASURE_LINE.match(line)
        if match and match.group(1).lower() in names:
            analysis._internal_parameters[match.group(1).lower()] = float(match.group(2))
    return analysis


NgSpiceSharedCircuitSimulator._run = run_with_measures

if __name__ == '__main__':
    sys.exit(main())
