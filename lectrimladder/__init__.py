"""lectrimladder: elliptic gm-C channel-select filter."""
