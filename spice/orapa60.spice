* orapa60: the core with its coils, signal wires and ground returns, as instantiated
.include orapa60_core.spice
.include orapa60_top.spice
