import os

from top import settings
