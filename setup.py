"""Package build"""

from setuptools import setup

setup()
