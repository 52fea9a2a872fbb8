from top import (
