"""rowcharge measurement and trim code."""
