"""suwline bench helpers"""
