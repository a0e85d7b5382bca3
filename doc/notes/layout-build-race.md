# Two layout builds at once deleted each other's PCell file

Seen: a clean-clone `.ci/run` of commit 2ed6d58 with nothing beside it failed
on signoff/ota.toml. The fault ota_r1_half's build (`make
build/layout/ota.gds` in signoff's copy) stopped in the kit's
sg13g2_pycell_lib with "No such file or directory:
'/tmp/bondpad_code_pre.py'", so signoff counted the fault as not caught. The
same build passed in the three clean-clone runs before.

Cause: signoff builds the two faults of signoff/ota.toml side by side. On
import, the kit's PCell library writes each preprocessed module under a
fixed name in the temporary folder and removes it afterwards, so one build
can remove the file that the other is about to load.

Fix: the Makefile's layout rule gives every build its own TMPDIR, which the
library follows (tempfile.gettempdir). Four builds of the ota at once then
passed.
