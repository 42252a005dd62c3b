"""Testbench post scripts and their readers, run as modules from the project root."""
