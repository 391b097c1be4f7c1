"""Layout checks of our own, for what signoff does not judge."""
