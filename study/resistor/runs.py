# ----------------------------------------------------------------------
# runs.py  ngspice run folders of the resistor study
# ----------------------------------------------------------------------

import os
import re
import subprocess

from arith import StudyError

KIT = os.path.join(os.environ.get("PDK_ROOT", "/opt/pdk"), "ihp-sg13g2")
MODELS = os.path.join(KIT, "libs.tech", "ngspice", "models")


def spiceinit(folder):
    source = os.path.join(KIT, "libs.tech", "ngspice", ".spiceinit")
    try:
        with open(source) as handle:
            text = handle.read()
    except OSError:
        raise StudyError(f"{source}: the kit's ngspice start-up file cannot be read") from None
    with open(os.path.join(folder, ".spiceinit"), "w") as handle:
        handle.write(text)
        handle.write("\nset num_threads=1\n")


def ngspice(folder, deck_name):
    environment = dict(os.environ, OMP_NUM_THREADS="1", PDK="ihp-sg13g2",
                       PDK_ROOT=os.path.dirname(KIT))
    log = os.path.join(folder, deck_name.replace(".sp", ".out"))
    with open(log, "w") as handle:
        result = subprocess.run(["ngspice", "-b", deck_name], cwd=folder, env=environment,
                                stdout=handle, stderr=subprocess.STDOUT)
    with open(log) as handle:
        text = handle.read()
    if result.returncode != 0:
        raise StudyError(f"{log}: ngspice exited with {result.returncode}")
    for line in text.splitlines():
        if re.match(r"\s*(Error|ERROR)\b", line) or "fatal" in line.lower():
            raise StudyError(f"{log}: {line.strip()}")
    return log


def folder_for(work, name):
    folder = os.path.join(work, name)
    os.makedirs(folder, exist_ok=True)
    spiceinit(folder)
    return folder


def write(folder, name, lines):
    with open(os.path.join(folder, name), "w") as handle:
        handle.write("\n".join(lines) + "\n")
