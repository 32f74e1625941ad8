"""Sizing tool for current-limit loops on SKY130 1.8 V devices."""
