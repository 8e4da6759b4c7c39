# =============================================================================
# crossings_limits.toml -- rows included by the test configuration
# =============================================================================

[[spec]]
name   = "pump_mismatch"
figure = "pump.mismatch_pct"
max    = 10

[[spec]]
name   = "dead_zone"
figure = "pump.deadzone_ps"
max    = 5
