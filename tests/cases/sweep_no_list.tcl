# Sweep that sets no instances

set entries {}
