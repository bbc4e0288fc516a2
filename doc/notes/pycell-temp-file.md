# Layout builds at the same time

The clean-clone CI run of commit 5b25584 ended SIGNOFF FAIL on one item: the fault entry f1_ppf_q_caps_model could not build its layout. Its `make core-gds` stopped with `FileNotFoundError: /tmp/NoFillerStack_code_pre.py` in the kit's PCell library. The same commit's circuits and benches had passed in the CI run of 7239961, and every row failed or passed as before.

Cause: when the kit's PCell library loads, it writes each preprocessed cell module to a fixed name in the temporary folder (`tempfile.gettempdir()`), imports it and deletes it. The two F1 entries build their layouts at the same time, each in its own copy of the project, so one build can delete the file that the other is about to import. Six copies of `layout/core.py` started together failed in 2, 2 and 4 of 6 in three rounds.

Fix: `make core-gds` gives every build a temporary folder of its own (`mktemp -d`, passed as TMPDIR) and removes it afterwards. Six builds at once then passed in three rounds out of three.
