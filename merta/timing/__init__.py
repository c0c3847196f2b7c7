"""Timing and power of the routed incrementers: OpenSTA runs, their reports, static power and reports/inc8.md."""
