# valid YAML, but not the specification
title: some other document
