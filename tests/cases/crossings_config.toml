# =============================================================================
# crossings_config.toml -- test configuration with an include
# =============================================================================

include = "tests/cases/crossings_limits.toml"

[[spec]]
name   = "mismatch_tight"
figure = "pump.mismatch_pct"
max    = 8
