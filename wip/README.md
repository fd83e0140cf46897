# Work that has not landed (not built, not tested, not claimed)

Patches (`git am wip/<name>.patch` on a branch from main, then rebase) of work that did not
pass its checks in time to land. Nothing here is imported, built or run by `make`.

| patch | issue | state when saved (2026-12-16, stop 8) |
|---|---|---|
