"""MACWIN LNA-mixer measurement and model code."""
