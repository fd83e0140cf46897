"""lclayout for the single-height thin-oxide pieces: run it in its own venv (:mod:`.run`),
complete its output for SG13G2 with klayout.db (:mod:`.post`), and place the finished
pieces inside our double-height cells (:mod:`.place`)."""
