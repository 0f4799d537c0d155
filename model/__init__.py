"""Real-number model of sadring: block models, their fit and their runs."""
