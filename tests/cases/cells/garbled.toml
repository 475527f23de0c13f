kind = "cells"
[[corner]
name = typ
