"""Real-number model of PUNDEL: its block runs, parameters, Icarus runs and figures."""
