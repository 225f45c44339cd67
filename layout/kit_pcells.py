"""Registers the kit's PCell library, SG13_dev, for the layout scripts that draw with it."""
import atexit
import os
import shutil
import sys
import tempfile

KIT_PYTHON = os.path.join(os.environ.get("PDK_ROOT", "/opt/pdk"), "ihp-sg13g2", "libs.tech", "klayout", "python")
sys.path += [KIT_PYTHON, os.path.join(KIT_PYTHON, "pycell4klayout-api", "source", "python")]

# The kit's library writes each preprocessed PCell source to a fixed name in the temporary folder and deletes it
# there, so drawings run side by side (the fault builds) can delete each other's. Each drawing takes its own folder.
tempfile.tempdir = tempfile.mkdtemp(prefix="lpf-layout-")
atexit.register(shutil.rmtree, tempfile.tempdir, True)

import sg13g2_pycell_lib  # noqa: E402,F401  registers the SG13_dev library
