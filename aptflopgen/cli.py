"""Argument types shared by the commands."""

import argparse


def counted(text, least):
    try:
        value = int(text)
    except ValueError:
        raise argparse.ArgumentTypeError(f"{text!r} is not a whole number") from None
    if value < least:
        raise argparse.ArgumentTypeError(f"{value} is under {least}")
    return value


def whole(text):
    """A whole number, 0 or more."""
    return counted(text, 0)


def positive(text):
    """A whole number, 1 or more."""
    return counted(text, 1)
