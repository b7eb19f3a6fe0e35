# CI signed off the locked limits file as a configuration

The Makefile took every TOML file in signoff/ as a configuration, so `make signoff` also ran
the locked signoff/retsnap.limits.toml on its own. That file holds no benches, its spec check
failed, and CI exited 1 whatever the real configuration gave.

The Makefile now leaves out files named *.limits.toml, which are included by the
configurations and never run alone.
