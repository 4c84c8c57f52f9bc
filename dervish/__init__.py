"""dervish-rx measurement code and design scripts."""
