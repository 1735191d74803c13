"""Checks of our own that judge the built views beside the sign-off run."""
