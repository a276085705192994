"""Writers of the committed, human-read views (markdown tables, plots) from generated data."""
